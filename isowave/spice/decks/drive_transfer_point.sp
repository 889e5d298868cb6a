* {label}
destroy all
{alters}
dc v{pin} 0 {vdd} {step}
let point = v({node}) * 0 + {index}
wrdata {file} v({gate}) v({node}) point
