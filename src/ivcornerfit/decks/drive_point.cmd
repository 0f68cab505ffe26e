alter vrelated dc = {input_level}
alter vhold dc = {hold_level}
op
let hold_current = i(vhold)
let hold_voltage = v({output})
let input_voltage = v({related})
print hold_current hold_voltage input_voltage
