* channel surroundings shared by the benches
* expects params vdd, cdet, trim0..trim3 and tau0..tau2 (0 or 1), cal_high, cal_low

vsupply VDD 0 {vdd}

* bench current, 10 ua into the pin
ibench 0 IBIAS 10u
rbench IBIAS 0 100meg

* static codes through a source resistance
vtrim0 trim0_drive 0 {vdd*trim0}
vtrim1 trim1_drive 0 {vdd*trim1}
vtrim2 trim2_drive 0 {vdd*trim2}
vtrim3 trim3_drive 0 {vdd*trim3}
vtau0 tau0_drive 0 {vdd*tau0}
vtau1 tau1_drive 0 {vdd*tau1}
vtau2 tau2_drive 0 {vdd*tau2}
rtrim0 trim0_drive TRIM0 1k
rtrim1 trim1_drive TRIM1 1k
rtrim2 trim2_drive TRIM2 1k
rtrim3 trim3_drive TRIM3 1k
rtau0 tau0_drive TAU0 1k
rtau1 tau1_drive TAU1 1k
rtau2 tau2_drive TAU2 1k

* test-charge levels
vcalh calh_drive 0 {cal_high}
vcall call_drive 0 {cal_low}
rcalh calh_drive VCALH 200
rcall call_drive VCALL 200
ccalh VCALH 0 10p
ccall VCALL 0 10p

* detector, 100 pa of leakage into IN
cdet IN 0 {cdet}
ileak 0 IN 100p

* output load
cload OUT 0 2p
