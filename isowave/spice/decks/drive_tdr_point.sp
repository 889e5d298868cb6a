* {label}
destroy all
{alters}
tran {tstep} {tstop} 0 {tmax}
let point = time * 0 + {index}
wrdata {file} v(near) point
