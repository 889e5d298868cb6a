* {label}
destroy all
{alters}
alter iout ac = 1
ac lin 1 {frequency} {frequency}
let capacitance = real(imag(1 / v({node})) / (2 * pi * frequency))
let point = real(frequency) * 0 + {index}
wrdata {file} capacitance point
alter iout ac = 0
