adc8 supply current at mid-scale, 100 kS/s

* CLOCK
.param period=250n

.include $ROOT/benches/converter.inc

* PARAMETERS
* mid-code 128 at its centre, so no bit sits at zero overdrive
.param vin_level=0.40125
.param t_stop={t_first+2*conversion}
.csparam t_stop={t_stop}
.csparam t_from={t_first+conversion}
.csparam t_to={t_first+2*conversion}

* STIMULUS
vinput insrc 0 {vin_level}

* CONTROL
.control
set num_threads=1
save i(vsupply)
tran 2n $&t_stop
meas tran supply_avg avg i(vsupply) from=$&t_from to=$&t_to
let avg_ua = -supply_avg*1e6
echo "avg_ua = $&avg_ua"
.endc
.end
