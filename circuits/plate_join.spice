.subckt plate_join cin_p cin_n join vdd vss

* gate drive
xinvp joinb join vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn joinb join vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* transmission gate between the input plates
* only the plates' difference has to settle, 10 pF a side within a period, so a few kOhm will do.
* small gates keep the charge that each edge puts on the plates well below the chopper's own.
xn cin_p join cin_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp cin_p joinb cin_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends plate_join
