* leakage monitor top level
.include ../build/lkm_core.spice
.include ../build/lkm_servo.spice
.include ../build/lkm_mirror.spice
.include ../build/lkm_comp.spice

.subckt lkm_top VDD VSS VNW IREF EN TRIM2 TRIM1 TRIM0 FLAG_HI FLAG_NOM FLAG_LO

* magnifier
xcore VDD VNW vg vcas d1 d2 dm lkm_core
xservo VDD VSS VNW EN vg vcas d1 d2 ifl lkm_servo

* mirrors and windows
xmirror VDD VSS EN IREF TRIM2 TRIM1 TRIM0 dm ifl nhi nnom nlo bhi bnom blo lkm_mirror

* comparators
xcomphi VDD VSS EN nhi FLAG_HI bhi lkm_comp
xcompnom VDD VSS EN nnom FLAG_NOM bnom lkm_comp
xcomplo VDD VSS EN nlo FLAG_LO blo lkm_comp

.ends lkm_top
