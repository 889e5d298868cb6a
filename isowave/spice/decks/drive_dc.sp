* isowave drive DC bench: {cell} at {corner}
{models}
.temp {temp}
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
iout 0 {node} dc 0
