* stab: the buffer's loop gain by Tian's probe, loads {cload} (2, 5, 10 pF)
* The leaf cells are wired as in blocks/kitref2t.spice, with the real core
* driving the buffer's inp; the out-to-inn wire is broken by the probe:
*   Vz  (series voltage injection, v(inn) - v(out) = Vz)
*   Iz  (shunt current injection into out)
* Run 1 (Vz ac 1): Tv = -v(out)/v(inn); run 2 (Iz ac 1): ix = -i(Vz) flows
* into the inn side, iy = 1 + i(Vz) into the out side, Ti = iy/ix;
* T = (Tv*Ti - 1)/(Tv + Ti + 2) (Tian; Middlebrook's double injection).
* The formula was checked on a loop with a known gain (0.909 at DC) before use.
.include $ROOT/blocks/kitref2t.spice
Vsup VDD 0 dc {vdd}
Ren  VDD EN 1k
Rt0  VDD TRIM0 1k
Rt1  TRIM1 0 1k
Rt2  VDD TRIM2 1k
Rt3  TRIM3 0 1k
xibias VDD 0 EN en_b vbp vcas kr_ibias
xcbias VDD 0 en_b vcas vch vcl kr_cbias
xcore  VDD 0 en_b vcas vch vcl TRIM0 TRIM1 TRIM2 TRIM3 vcore out kr_core
xbuf   VDD 0 vbp en_b vcore inn out kr_buf
Vz inn out dc 0 ac 0
Iz 0 out dc 0 ac 0
Cload out 0 {cload}
.control
set num_threads=1
set wr_singlescale
alter Vz acmag=1
alter Iz acmag=0
ac dec 20 1 100meg
let vx=v(inn)
let vy=v(out)
alter Vz acmag=0
alter Iz acmag=1
ac dec 20 1 100meg
let ix=-i(Vz)
let iy=1+i(Vz)
let tv=-ac1.vy/ac1.vx
let ti=iy/ix
let tloop=(tv*ti-1)/(tv+ti+2)
wrdata stab_t.txt tloop
.endc
.end
