* psrr_plain: the psrr bench with kr_core's cascode gates (vcas and vch ports)
* on VDD, so MC1B and MC1 are on switches and M1's drain follows the rail:
* the uncascoded core. A bench wiring of the leaf cells for the design notes
* (the cascode's worth), not a product variant; the product is benches/psrr.sp.
* Same stimulus and load as benches/psrr.sp; kitref2t/post.py reads psrr_ac.txt.
.include $ROOT/blocks/kr_ibias.spice
.include $ROOT/blocks/kr_cbias.spice
.include $ROOT/blocks/kr_core.spice
.include $ROOT/blocks/kr_buf.spice
Vsup VDD 0 dc {vdd} ac 1
Ren  VDD EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k
Cload VREF 0 5p
xibias VDD 0 EN en_b vbp vcas kr_ibias
xcbias VDD 0 en_b vcas vch vcl kr_cbias
* kr_core's vcas and vch ports on VDD: the plain (uncascoded) core
xcore  VDD 0 en_b VDD VDD vcl TRIM0 TRIM1 TRIM2 TRIM3 vcore VREF kr_core
xbuf   VDD 0 vbp en_b vcore VREF VREF kr_buf
.control
set num_threads=1
set wr_singlescale
ac dec 20 1 1meg
wrdata psrr_ac.txt v(VREF)
.endc
.end
