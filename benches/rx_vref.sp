* rx_vref: tap levels and supply current

vdd vdd 0 {vdd}
xref vdd 0 vref vrefpd rx_vref

.control
set num_threads=1
op
let vref_mv = v(vref) * 1000
let vrefpd_mv = v(vrefpd) * 1000
let idd_ua = -i(vdd) * 1e6
echo "vref_mv = $&vref_mv"
echo "vrefpd_mv = $&vrefpd_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
