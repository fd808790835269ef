* extracted core with known couplings of plate b
.subckt core inn inp tail vdd vss
X0 d2 inn tail well sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
C0 inn tail 1.5e-15
C1 tail inn 2.5e-15
C2 inn vdd 3f
C3 vss inn 0.5f m=2
C4 inn
+ inp 4e-15
C5 inn inn 9e-15
C6 tail vdd 7e-15
.ends core

.subckt other inn vdd
C0 inn vdd 100f
.ends other
