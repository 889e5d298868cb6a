* isowave drive Miller bench: {cell} at {corner}
{models}
.temp {temp}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
{gate_source}
vnode {node} 0 dc 0 ac 0
