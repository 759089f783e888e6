*------------------------------------------------------------------------------
* core.sp  Supply ripple to the drawn core's output
*------------------------------------------------------------------------------
* Ripple on VDD to vcore, 1 Hz to 1 MHz.
* kr_core (extracted) is biased by the schematic kr_ibias and kr_cbias, and
* vcore drives the buffer's input, the buffer wired as a follower into the
* receiver's 5 pF as in blocks/kitref2t.spice, with M1's tub (vtub) on VREF.
* EN and the high TRIM pins are fed from the rail through 1 kOhm (they ripple
* with it), the low TRIM pins from VSS; trim code 5 (0101).
.include $ROOT/blocks/kr_ibias.spice
.include $ROOT/blocks/kr_cbias.spice
.include $ROOT/blocks/kr_buf.spice
Vsup  VDD 0 dc {vdd} ac 1
Ren   VDD EN 1k
Rt0   VDD TRIM0 1k
Rt1   TRIM1 0 1k
Rt2   VDD TRIM2 1k
Rt3   TRIM3 0 1k
xibias VDD 0 EN en_b vbp vcas kr_ibias
xcbias VDD 0 vbp vch vcl kr_cbias
xdut   VDD 0 en_b vcas vch vcl TRIM0 TRIM1 TRIM2 TRIM3 vcore VREF kr_core
xbuf   VDD 0 vbp en_b vcore VREF VREF kr_buf
Cload VREF 0 5p
.control
set num_threads=1
ac dec 20 1 1meg
* a failed meas leaves core_vcore_100hz undefined, so the let and the echo
* below fail with it and no figure is printed
meas ac core_vcore_100hz find vm(vcore) at=100
let core_psrr_100hz = -20*log10(core_vcore_100hz)
echo "psrr_100hz_db = $&core_psrr_100hz"
.endc
.end
