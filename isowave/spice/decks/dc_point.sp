* {label}
destroy all
{alters}
alter rprobe = {resistance}
alter vprobe dc = {voltage}
op
let point = {index}
wrdata {file} {vectors} point
