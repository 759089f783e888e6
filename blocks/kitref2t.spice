*------------------------------------------------------------------------------
* kitref2t.spice  Top level, wiring of the five leaf cells
*------------------------------------------------------------------------------
.subckt kitref2t VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF EN_ADC VREF_ADC
* leaf cells
xibias VDD VSS EN en_b vbp vcas kr_ibias
xcbias VDD VSS vbp vch vcl kr_cbias
xcore  VDD VSS en_b vcas vch vcl TRIM0 TRIM1 TRIM2 TRIM3 vcore VREF kr_core
xbuf   VDD VSS vbp en_b vcore VREF VREF kr_buf

* M1's tub sidewall estimate
* Add it here from the kit's junction model (about 80 fF of perimeter), because
* Magic extracts the deep n-well on vtub (VREF) as area capacitance only.
XDT1S  VSS VREF sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=97.4

* ADC buffer, fed from VREF
xbufadc VDD VSS vbp en_b EN_ADC VREF VREF_ADC VREF_ADC kr_bufadc
.ends kitref2t
