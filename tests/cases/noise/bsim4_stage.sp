* common-source stage with a bsim4 device
vdd d 0 dc 1.8
vin g 0 dc 0.9 ac 1
.model nch nmos level=54 version=4.8
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nch w=2u l=0.5u
.ends
.subckt poly_res a b
rbody a mid 4k
rhead mid b 1k
.ends
xm1 out g 0 0 sky130_fd_pr__nfet_01v8
xload d out poly_res
.control
set num_threads=1
noise v(out) vin lin 1 500k 500k 1
print all > parts.txt
.endc
.end
