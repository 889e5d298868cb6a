* isowave static bench: {cell} at {corner}
{models}
.temp {temp}
.option reltol={reltol}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
rprobe {output} probe 1e15
vprobe probe 0 0
