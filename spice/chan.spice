* channel with each loop's summing node and amplifier input on separate pins

.subckt chan IN FB SUM1 INM1 SUM2 INM2 OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TAU0 TAU1 TAU2 CAL VCALH VCALL CMON VDD VSS

xbias IBIAS VREF1 VBASE VREF2 IBC IB1 IB2 VDD VSS bias
xcsa IN FB OUTP X VREF1 IBC VDD VSS csa
xtrim OUTP X TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS trimcap
xstage1 X SUM1 INM1 V1 VREF1 IB1 TAU0 TAU1 TAU2 VDD VSS stage1
xstage2 V1 SUM2 INM2 OUT VREF2 IB2 TAU0 TAU1 TAU2 VDD VSS stage2
xinj IN CAL VCALH VCALL CMON VDD VSS injector

* wire loads
xwv1 V1 VSS cparasitic c=80f
xwout OUT VSS cparasitic c=150f

.ends chan
