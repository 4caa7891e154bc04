* supply power, idle channel
.include spice/chan.spice
.include spice/nepshaper.spice
.param cdet=5p trim0=0 trim1=0 trim2=0 trim3=1 tau0=1 tau1=1 tau2=0 cal_high=0.5 cal_low=0.3
.include benches/fixture.spice

xdut IN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TAU0 TAU1 TAU2 CAL VCALH VCALL CMON VDD 0 nepshaper
vcal cal_drive 0 0
rcal cal_drive CAL 1k
ccmon CMON 0 5p
rcmon CMON 0 1g

.control
tran 10n 20u
let power_mw = -i(vsupply)*v(VDD)*1000
meas tran supply_mw avg power_mw from=10u to=20u
.endc
.end
