.subckt stage VDD VSS IN OUT
* vprobe VDD VDD_INNER 0
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 VDD OUT rppd w=1e-6
+ l=10e-6 m=1 b=0
.ends stage
vsupply vdd 0 1.2
