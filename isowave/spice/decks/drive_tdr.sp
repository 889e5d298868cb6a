* isowave reflectometry bench: {cell} at {corner}
{models}
.temp {temp}
* A 1 mV step rides on an output at up to 1.32 V, so reltol and vntol are cut until
* Newton errors stay under 1e-4 of the step, and chgtol until the step control sees
* charges of a few fF times 1 mV. Gear, because trap rings at the ramp corners.
.option reltol=1e-6 vntol=1e-10 chgtol=1e-21 method=gear

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
vsource source 0 dc 0 ac 0 pulse(0 0 0 1p 1p 1 2)
rsource source near 50
tline near 0 port 0 z0=50 td={delay}
vport port {output} 0
rhold {output} hold 1e15
vhold hold 0 0
