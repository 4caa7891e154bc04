* nepshaper channel, top level

.subckt nepshaper IN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TAU0 TAU1 TAU2 CAL VCALH VCALL CMON VDD VSS
xchan IN IN sum1 sum1 sum2 sum2 OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TAU0 TAU1 TAU2 CAL VCALH VCALL CMON VDD VSS chan
.ends nepshaper
