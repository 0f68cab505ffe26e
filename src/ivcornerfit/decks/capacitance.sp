* {title}
* ----------------------------------------------------------------------------
* capacitance.sp    input pin capacitance as charge over swing
* ----------------------------------------------------------------------------

.lib "{model_library}" {process}
.include "{subcircuit}"
.temp {temp}
.options reltol={reltol}

* supplies and wells
{supplies}

* measured pin ramp, side inputs held
vin {pin} 0 pwl(0 0 {t_first} 0 {t_first_end} {vdd} {t_second} {vdd} {t_second_end} 0 {t_stop} 0)
{side_inputs}

xdut {ports} {cell}
cload {output} 0 {load}

.control
tran {print_step} {t_stop} 0 {step}
meas tran charge_rise integ i(vin) from={t_first} to={t_second}
meas tran charge_fall integ i(vin) from={t_second} to={t_stop}
meas tran ramp_charge_rise integ i(vin) from={t_first} to={t_first_end}
meas tran ramp_charge_fall integ i(vin) from={t_second} to={t_second_end}
meas tran settled_first find v({output}) at={t_second}
meas tran settled_second find v({output}) at={t_settled}
print charge_rise charge_fall ramp_charge_rise ramp_charge_fall settled_first settled_second
.endc
.end
