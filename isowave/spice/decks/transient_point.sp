* {label}
destroy all
{alters}
alter cload = {load}
tran {tstep} {tstop} 0 {tmax}
let point = time * 0 + {index}
wrdata {file} {vectors} point
