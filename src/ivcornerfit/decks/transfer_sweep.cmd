dc vsweep 0 {vdd} {step}
set wr_singlescale
set wr_vecnames
wrdata {data} v({related}) v({output})
let points = length(v({output}))
print points
