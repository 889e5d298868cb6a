* isowave transient bench: {cell} at {corner}
{models}
.temp {temp}
.option reltol={reltol}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
cload {output} 0 1e-15
