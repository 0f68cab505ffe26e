* {title}
* ----------------------------------------------------------------------------
* transfer.sp    static transfer curve of one timing arc
* ----------------------------------------------------------------------------

.lib "{model_library}" {process}
.include "{subcircuit}"
.temp {temp}
.options reltol={reltol}

* supplies and wells
{supplies}

* related input swept, side inputs held, output unloaded
vrelated {related} 0 0
{side_inputs}

xdut {ports} {cell}

.control
dc vrelated 0 {vdd} {step}
set wr_singlescale
set wr_vecnames
wrdata {data} v({related}) v({output})
let points = length(v({output}))
print points
.endc
.end
