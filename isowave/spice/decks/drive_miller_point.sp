* {label}
destroy all
{alters}
alter vnode dc = {node_volts}
ac lin 1 {frequency} {frequency}
let capacitance = real(imag(i(vnode)) / (2 * pi * frequency))
let point = real(frequency) * 0 + {index}
wrdata {file} capacitance point
