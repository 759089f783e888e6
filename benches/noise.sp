*------------------------------------------------------------------------------
* noise.sp  Output noise at VREF, 0.1 Hz to 100 kHz
*------------------------------------------------------------------------------
.include $ROOT/blocks/kitref2t.spice

* quiet rail, EN high, trim code 5 (0101)
Vsup VDD 0 dc {vdd} ac 1
Ren  VDD EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k

Rena VDD EN_ADC 1k
Cload VREF 0 5p
Cres VREF_ADC 0 5p
xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 VREF EN_ADC VREF_ADC kitref2t

* The default solver is kept because KLU gives wrong .noise results in
* ngspice 45. Vsup serves only as the input reference that .noise requires.
.control
set num_threads=1
set wr_singlescale
noise v(VREF) Vsup dec 20 0.1 100k

* density and the simulator's own total
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print onoise_total > noise_total.txt
.endc
.end
