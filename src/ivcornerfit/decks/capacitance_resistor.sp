* {title}
* ----------------------------------------------------------------------------
* capacitance_resistor.sp    pin charged through a resistor from a step
* ----------------------------------------------------------------------------

.lib "{model_library}" {process}
.include "{subcircuit}"
.temp {temp}
.options reltol={reltol}

* supplies and wells
{supplies}

* near step behind the resistor, side inputs held
vstep drive 0 pwl(0 0 {t_first} 0 {t_first_end} {vdd} {t_second} {vdd} {t_second_end} 0 {t_stop} 0)
rdrive drive {pin} {resistance}
{side_inputs}

xdut {ports} {cell}
cload {output} 0 {load}

.control
tran {print_step} {t_stop} 0 {step}
let charge = integ((v(drive) - v({pin})) / {resistance})

* threshold crossings of the pin
meas tran lower_rise when v({pin})={lower_rise} rise=1
meas tran upper_rise when v({pin})={upper_rise} rise=1
meas tran upper_fall when v({pin})={upper_fall} fall=1
meas tran lower_fall when v({pin})={lower_fall} fall=1

* end of the straight ramp through both crossings
let end_rise = upper_rise + (upper_rise - lower_rise) * {end_share_rise}
let end_fall = lower_fall + (lower_fall - upper_fall) * {end_share_fall}

* charge and pin level at each edge's start and end
meas tran charge_start_rise find charge at={t_first}
meas tran charge_end_rise find charge at=$&end_rise
meas tran charge_start_fall find charge at={t_second}
meas tran charge_end_fall find charge at=$&end_fall
meas tran pin_start_rise find v({pin}) at={t_first}
meas tran pin_end_rise find v({pin}) at=$&end_rise
meas tran pin_start_fall find v({pin}) at={t_second}
meas tran pin_end_fall find v({pin}) at=$&end_fall
meas tran pin_settled find v({pin}) at={t_settled}
meas tran settled_first find v({output}) at={t_second}
meas tran settled_second find v({output}) at={t_settled}
print {names}
.endc
.end
