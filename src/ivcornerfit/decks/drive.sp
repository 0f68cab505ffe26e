* {title}
* ----------------------------------------------------------------------------
* drive.sp    held output current and transfer curve of one arc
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

* an unloaded copy with its related input swept, side inputs shared
vsweep {sweep_related} 0 0

xsweep {sweep_ports} {cell}

.control
{points}
.endc
.end
