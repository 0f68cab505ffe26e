* pin capacitance by a resistor driver, second route
* ----------------------------------------------------------------------------
* capacitance_rc.sp    charge through a series resistor from a near step
* ----------------------------------------------------------------------------

.lib "{model_library}" {process}
.include "{subcircuit}"
.temp {temp}
.options reltol=1e-4

* supplies and wells
{supplies}

* near-step source behind the resistor
vstep drive 0 pwl(0 0 100p 0 101p {vdd} 20n {vdd} 20.001n 0 40n 0)
rdrive drive {pin} {resistance}

xdut {ports} {cell}
cload {output} 0 {load}

.control
tran 1p 39.9n 0 5p
let drop = v(drive) - v({pin})
meas tran area_rise integ drop from=0 to=20n
meas tran area_fall integ drop from=20n to=39.9n
print area_rise area_fall
.endc
.end
