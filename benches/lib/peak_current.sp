* Peak current into both loads over the last ten tone cycles, printed with the suffix $level
* Included inside .control after each transient.

unlet ip_max ip_min in_max in_min inp_peak_ua inn_peak_ua
meas tran ip_max max i(vloadp) from=200n to=400n
meas tran ip_min min i(vloadp) from=200n to=400n
meas tran in_max max i(vloadn) from=200n to=400n
meas tran in_min min i(vloadn) from=200n to=400n
let inp_peak_ua = 1e6*(ip_max - ip_min)/2
let inn_peak_ua = 1e6*(in_max - in_min)/2
echo "inp_peak_ua_{$level} = $&inp_peak_ua"
echo "inn_peak_ua_{$level} = $&inn_peak_ua"
