* a probe and a gain stage inside the subcircuit, a supply outside it
vsupply vdd 0 1.2
.subckt stage VDD VSS IN OUT
vprobe VDD VDD_INNER 0
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
+ vdd_inner
* v1 a b 0
Egain OUT2 VSS IN VSS 10
XR1 VDD_INNER OUT rppd w=1e-6 l=10e-6 m=1 b=0
.ends
xstage vdd 0 in out stage
