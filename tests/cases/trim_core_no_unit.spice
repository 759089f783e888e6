* Variant of trim_core_flat.spice for tests/test_trim_segments.py: the units of bit 1 are gone.
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
.ends
.subckt kr_core VDD VSS EN_B VCAS VCH VCL TRIM0 TRIM1 TRIM2 TRIM3 VCORE
X0 a_12_40# EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X1 VCORE VCL a_30_8# VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=16
X2 a_30_8# VCORE a_50_8# VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=48
X3 a_50_8# VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=3
* segment 0: one unit, its switch a MOS card
X4 a_30_8# VCORE a_60_8# VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=16
M5 a_60_8# TRIM0 VSS VSS nmos_switch w=0.42 l=0.18
* segment 1: two units, one switch
X8 a_70_8# TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=2
* segment 2: four units in one instance
X9 a_30_8# VCORE a_80_8# VSS sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.18 m=64
X10 a_80_8# TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=4
* segment 3: eight units, three switch instances
X11 a_30_8# VCORE a_90_8# VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=64
X12 a_30_8# VCORE a_90_8# VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=64
X13 a_90_8# TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=5
X14 VSS TRIM3 a_90_8# VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X15 a_90_8# TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=2
C0 a_90_8# VSS 4f
X16 VSS VCORE sky130_fd_pr__model__parasitic__diode_ps2dn area=700 perim=111
.ends
.subckt kitref2t VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF
x1 VDD VSS EN_B VCAS VCH VCL TRIM0 TRIM1 TRIM2 TRIM3 VCORE kr_core
.ends
