* preamplifier open-loop gain and folded-cascode saturation margin, loaded as in the channel at gain code 8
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

* detector with its leakage, and 50 fC in 10 ns at 5 us
cdet IN 0 {cdet}
ileak 0 IN 100p
iq 0 IN pwl(0 0 5u 0 5.002u 6.25u 5.008u 6.25u 5.01u 0)

* loop probes, voltage and current injection at the same point
vprobe IN fb dc 0 ac 1
iprobe 0 IN dc 0 ac 0

* the channel's shunt keeps the first matrix regular
.option method=gear reltol=1e-4 rshunt=1e12

.control
* the extraction renames the devices, so the cascode's are found by their nets
shell PYTHONPATH=$ROOT python3 -m nepshaper.probes cells.spice

op
let in_outp_mv = 1000*(v(IN) - v(OUTP))
let in_vref1_mv = 1000*(v(IN) - v(VREF1))
print in_outp_mv in_vref1_mv

* open-loop gain at 1 hz with the voltage probe, and the loop gain from both probes
ac dec 10 0.1 100k
let tv = -v(fb)/v(IN)
let amplifier = -v(OUTP)/v(IN)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 10 0.1 100k
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let amplifier_mag = mag(ac1.amplifier)
meas ac open_loop_gain find amplifier_mag at=1
meas ac loop_gain_1hz find loop_mag at=1

* rest, then 50 fC
source cascode_save.ctl
save v(OUTP) v(IN) v(X)
tran 5n 100u 0 50n
source cascode_margin.ctl
meas tran cascode_rest_mv min cascode_all from=0 to=4.9u
meas tran outp_min_v min v(OUTP)
let cascode_xm1_mv = vecmin(cascode_xm1)
let cascode_xmn1_mv = vecmin(cascode_xmn1)
let cascode_xmc1_mv = vecmin(cascode_xmc1)
let cascode_xmp3_mv = vecmin(cascode_xmp3)
let cascode_xmp4_mv = vecmin(cascode_xmp4)
let cascode_margin_mv = vecmin(cascode_all)
print cascode_xm1_mv cascode_xmn1_mv cascode_xmc1_mv cascode_xmp3_mv cascode_xmp4_mv
print cascode_margin_mv
.endc
.end
