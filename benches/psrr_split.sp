*------------------------------------------------------------------------------
* psrr_split.sp  Supply ripple per block, three copies in one run
*------------------------------------------------------------------------------
* Each copy wires the leaf cells as blocks/kitref2t.spice does, with each
* block on the rippled rail (vddr, ac 1) or a quiet one (vddq). kr_ibias,
* kr_cbias, kr_buf and kr_bufadc always share a rail because vbp is
* referred to it.

Vsup vddr 0 dc {vdd} ac 1
Vq   vddq 0 dc {vdd}

.subckt split_copy vbias vcorerail vref vcas vch vcl
Ren   vbias en 1k
Rena  vbias en_adc 1k
Rt0   vcorerail trim0 1k
Rt1   trim1 0 1k
Rt2   vcorerail trim2 1k
Rt3   trim3 0 1k
Cload vref 0 5p
Cres  vref_adc 0 5p
xibias vbias 0 en en_b vbp vcas kr_ibias
xcbias vbias 0 vbp vch vcl kr_cbias
xcore  vcorerail 0 en_b vcas vch vcl trim0 trim1 trim2 trim3 vcore vref kr_core
xbuf   vbias 0 vbp en_b vcore vref vref kr_buf
XDT1S  0 vref sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=97.4
xbufadc vbias 0 vbp en_b en_adc vref vref_adc vref_adc kr_bufadc
.ends split_copy

* copies: bias rail, core rail
xall   vddr vddr ref_all  cas_all  ch_all  cl_all  split_copy
xbias  vddr vddq ref_bias cas_bias ch_bias cl_bias split_copy
xcore  vddq vddr ref_core cas_core ch_core cl_core split_copy

.control
set num_threads=1
ac lin 1 100 100

* ripple rejection at 100 Hz, dB
let all_psrr_100hz_db       = -db(v(ref_all))
let all_vcas_psrr_100hz_db  = -db(v(cas_all))
let all_vch_psrr_100hz_db   = -db(v(ch_all))
let all_vcl_psrr_100hz_db   = -db(v(cl_all))
let bias_psrr_100hz_db      = -db(v(ref_bias))
let bias_vcas_psrr_100hz_db = -db(v(cas_bias))
let bias_vch_psrr_100hz_db  = -db(v(ch_bias))
let bias_vcl_psrr_100hz_db  = -db(v(cl_bias))
let core_psrr_100hz_db      = -db(v(ref_core))
let core_vcas_psrr_100hz_db = -db(v(cas_core))
let core_vch_psrr_100hz_db  = -db(v(ch_core))
let core_vcl_psrr_100hz_db  = -db(v(cl_core))

print all_psrr_100hz_db all_vcas_psrr_100hz_db all_vch_psrr_100hz_db all_vcl_psrr_100hz_db
print bias_psrr_100hz_db bias_vcas_psrr_100hz_db bias_vch_psrr_100hz_db bias_vcl_psrr_100hz_db
print core_psrr_100hz_db core_vcas_psrr_100hz_db core_vch_psrr_100hz_db core_vcl_psrr_100hz_db
.endc
.end
