* review2_inv2_transfer.sp  inv_2 transfer and partial drive at hot125
* ------------------------------------------------------------------------------
* Run with PDK=ihp-sg13g2 and a copy of the kit's .spiceinit in the same folder.
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125

vvdd vdd 0 1.08
vvss vss 0 0
va a 0 0
xdut y a vdd vss sg13g2_inv_2
vy yp 0 0.54
ry y yp 1e15

.control
set num_threads=1

* static transfer, output free
dc va 0 1.08 0.0005
meas dc v80 find v(a) when v(y)=0.864
meas dc v20 find v(a) when v(y)=0.216

* output held at vdd/2
alter ry = 1e-3
dc va 0 1.08 0.01
let idn = i(vy)
meas dc ifull find idn at=1.08
meas dc ipartial find idn at=0.61
let share = ipartial / ifull
print share
.endc
.end
