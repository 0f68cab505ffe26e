* {title}
* ----------------------------------------------------------------------------
* chain.sp    stage and path delays of a chain of cells
* ----------------------------------------------------------------------------

.lib "{model_library}" {process}
.include "{subcircuits}"
.temp {temp}
.options reltol={reltol}

* supplies and wells
{supplies}

* chain input ramp, rising then falling
vin n0 0 pwl(0 0 {t_first} 0 {t_first_end} {vdd} {t_second} {vdd} {t_second_end} 0 {t_stop} 0)

* stages and load
{stages}
{load}

.control
tran {print_step} {t_stop} 0 {step}
{measures}
meas tran settled_first find v({last}) at={t_second}
meas tran settled_second find v({last}) at={t_settled}
print {names} settled_first settled_second
.endc
.end
