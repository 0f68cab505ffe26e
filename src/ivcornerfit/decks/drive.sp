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

* related input and output levels are set per edge, side inputs held
vrelated {related} 0 0
{side_inputs}
vhold {output} 0 0

xdut {ports} {cell}

.control
{points}
.endc
.end
