* char_noise: input-referred noise density of the nominal sampler at the start of an evaluation

.param vref={vdd/2}

vdd vdd 0 {vdd}

* vref stand-in with ladder impedance and decoupling
vinn refsrc 0 {vref}
rref refsrc inn 1k
cref inn 0 20p

vcal cal 0 0
vlow low 0 0
vhigh high 0 {vdd}

* noise: a copy with its clock at 0.4 vdd, where the input pair conducts while the precharge
* devices still hold the integration nodes up, as at the start of an evaluation; code 16 with the
* half leg's unit on plus (TH low) puts sixteen units on each side, so the nodes sit balanced
* (with TH high one unit's difference split them by 25 mV at fast)
vnclk nclk 0 {0.4*vdd}
vnin nin 0 dc {vref} ac 1
xn vdd 0 nin inn nclk cal vdd low low low low low high qn qbn sampler

.control
set num_threads=1
let supply = @vdd[dc]

* input-referred noise density at 100 MHz, at the integration nodes
op
let noise_node_v = min(v(xn.dplus), v(xn.dminus))
let noise_split_mv = abs(v(xn.dplus) - v(xn.dminus)) * 1000
echo "noise_node_v = $&noise_node_v"
echo "noise_split_mv = $&noise_split_mv"
noise v(xn.dplus, xn.dminus) vnin lin 1 100meg 100meg
setplot noise1
let noise_nv = inoise_spectrum * 1e9
echo "noise_density_nv = $&noise_nv"
rusage all
.endc
.end
