* {label}
destroy all
{alters}
ac {sweep}
let real_part = real({quantity})
let imaginary_part = imag({quantity})
let point = real(frequency) * 0 + {index}
wrdata {file} real_part imaginary_part point
