* {title}
* ----------------------------------------------------------------------------
* drive.sp    output current with the output held at its starting rail
* ----------------------------------------------------------------------------

.lib "{model_library}" {process}
.include "{subcircuit}"
.temp {temp}
.options reltol={reltol}

* supplies and wells
{supplies}

* related input at its final level, side inputs held
vrelated {related} 0 {input_level}
{side_inputs}

* output held at the rail it starts from
vhold {output} 0 {hold_level}

xdut {ports} {cell}

.control
op
let hold_current = i(vhold)
let hold_voltage = v({output})
let input_voltage = v({related})
print hold_current hold_voltage input_voltage
.endc
.end
