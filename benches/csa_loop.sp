* preamplifier loop gain, opened between IN and FB, loaded as in the channel at gain code 8
.include spice/trimcap.spice
.include spice/injector.spice
.include spice/bias.spice
.param cdet=5p

vsupply VDD 0 {vdd}

* preamplifier with its amplifier input and feedback end apart
xdut IN fb OUTP X VREF1 IBC VDD 0 csa

* bench currents, and VREF1 from the bias block as the first stage holds it
ibc VDD IBC 10u
ibias VDD IBIAS 10u
xbias IBIAS vref_hold VBASE VREF2 ibc_load IB1 IB2 VDD 0 bias
xibc_load ibc_load ibc_load 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rvref vref_hold VREF1 1k

* differentiator resistor at time-constant code 3, into the held first-stage input
xrd1 X rd1 0 rppd w=0.5u l=26.099u b=0
xrd2 rd1 rd2 0 rppd w=0.5u l=26.099u b=0
xrd3 rd2 rd3 0 rppd w=0.5u l=26.099u b=0
xrd4 rd3 rd4 0 rppd w=0.5u l=11.303u b=0
xrd5 rd4 vref_hold 0 rppd w=0.5u l=5.514u b=0

* trim array at code 8 through the code lines
xtrim OUTP X TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trimcap
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 0
vtrim3 trim3_drive 0 {vdd}
rtrim0 trim0_drive TRIM0 1k
rtrim1 trim1_drive TRIM1 1k
rtrim2 trim2_drive TRIM2 1k
rtrim3 trim3_drive TRIM3 1k

* test-charge injector idle on IN
xinj IN CAL VCALH VCALL CMON VDD 0 injector
vcal cal_drive 0 0
rcal cal_drive CAL 1k
vcalh calh_drive 0 0.5
vcall call_drive 0 0.3
rcalh calh_drive VCALH 200
rcall call_drive VCALL 200
ccalh VCALH 0 10p
ccall VCALL 0 10p
ccmon CMON 0 4p
rcmon CMON 0 1g

* detector with its leakage
cdet IN 0 {cdet}
ileak 0 IN 100p

* loop probes, voltage and current injection at the same point
vprobe IN fb dc 0 ac 1
iprobe 0 IN dc 0 ac 0

.control
op
let in_vref1_mv = 1000*(v(IN) - v(VREF1))
print in_vref1_mv
ac dec 40 1k 10g
let tv = -v(fb)/v(IN)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 10g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=last
meas ac unity_phase find loop_phase when loop_db=0 fall=last
let pm_deg = 180 + unity_phase
let unity_mhz = unity_hz/1e6
print pm_deg unity_mhz
.endc
.end
