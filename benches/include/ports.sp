* opened-core ports for the model bench: the deck picks the range and the
* photodiode, this drives in, ing and out in turn and writes ports.txt
.param drive_in=1 drive_ing=0 drive_out=0

* the loop stays closed at DC through 1 kH, so the opened core keeps the
* product's operating point
lclose in ing 1k

* each port is driven, or held at AC ground, through 1 mF
vport_in drive_in 0 dc 0 ac {drive_in}
cport_in drive_in in 1m
vport_ing drive_ing 0 dc 0 ac {drive_ing}
cport_ing drive_ing ing 1m
vport_out drive_out 0 dc 0 ac {drive_out}
cport_out drive_out out 1m

.control
set wr_singlescale
set wr_vecnames

* one run a driven port; currents into the core are -i(vport)
ac dec 20 1e5 1e10
alterparam drive_in=0
alterparam drive_ing=1
reset
ac dec 20 1e5 1e10
alterparam drive_ing=0
alterparam drive_out=1
reset
ac dec 20 1e5 1e10

let y11_re = real(-ac1.i(vport_in))
let y11_im = imag(-ac1.i(vport_in))
let y21_re = real(-ac1.i(vport_ing))
let y21_im = imag(-ac1.i(vport_ing))
let y31_re = real(-ac1.i(vport_out))
let y31_im = imag(-ac1.i(vport_out))
let y12_re = real(-ac2.i(vport_in))
let y12_im = imag(-ac2.i(vport_in))
let y22_re = real(-ac2.i(vport_ing))
let y22_im = imag(-ac2.i(vport_ing))
let y32_re = real(-ac2.i(vport_out))
let y32_im = imag(-ac2.i(vport_out))
let y13_re = real(-ac3.i(vport_in))
let y13_im = imag(-ac3.i(vport_in))
let y23_re = real(-ac3.i(vport_ing))
let y23_im = imag(-ac3.i(vport_ing))
let y33_re = real(-ac3.i(vport_out))
let y33_im = imag(-ac3.i(vport_out))
wrdata ports.txt y11_re y11_im y12_re y12_im y13_re y13_im y21_re y21_im y22_re y22_im y23_re y23_im y31_re y31_im y32_re y32_im y33_re y33_im
.endc
