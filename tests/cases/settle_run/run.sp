* settle case: a two-column core with one selected path
.include /kit/models/absent.spice
.option seed=1
.temp 27
.param vdd=1.8
.include cells.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vg vg 0 0.78
Cin ld 0 100f
Vcol0 col0 0 0
Vcol0_n col0_n 0 {vdd}
Vcol1 col1 0 {vdd}
Vcol1_n col1_n 0 0
Vrow0 row0 0 {vdd}
Vrow0_n row0_n 0 0
xdut vdd vss vg ld col0 col1 col0_n col1_n
+ row0 row0_n core
.control
tran 0.1n 800n
.endc
.end
