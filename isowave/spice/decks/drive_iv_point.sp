* {label}
destroy all
{alters}
dc iout {start} {stop} {step}
let point = v({node}) * 0 + {index}
wrdata {file} v({node}) v({gate}) point
