* {title}
* ----------------------------------------------------------------------------
* arc.sp    delay and slew of one timing arc, both output edges
* ----------------------------------------------------------------------------

.lib "{model_library}" {process}
.include "{subcircuit}"
.temp {temp}
.options reltol={reltol}

* supplies and wells
{supplies}

* related pin ramp, side inputs held
vin {related} 0 pwl(0 0 1n 0 2n {vdd} 3n {vdd} 4n 0 5n 0)
{side_inputs}

xdut {ports} {cell}
cload {output} 0 1f

.control
{points}
.endc
.end
