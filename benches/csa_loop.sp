* preamplifier loop gain, opened between IN and FB in the channel, gain codes 0, 8 and 15
.include spice/chan.spice
.include spice/trimcap.spice
.include spice/stage1.spice
.include spice/stage2.spice
.include spice/bias.spice
.include spice/injector.spice
.param cdet=5p trim0=0 trim1=0 trim2=0 trim3=0 tau0=1 tau1=1 tau2=0 cal_high=0.5 cal_low=0.3
.include benches/fixture.spice
* a 1 tohm shunt on every node keeps the first matrix regular at ss_cold
.option rshunt=1e12

* channel with the preamplifier's amplifier input and feedback end apart, both shaper loops closed
xdut IN fb sum1 sum1 sum2 sum2 OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TAU0 TAU1 TAU2 CAL VCALH VCALL CMON VDD 0 chan
vcal cal_drive 0 0
rcal cal_drive CAL 1k
ccmon CMON 0 4p
rcmon CMON 0 1g

* loop probes, voltage and current injection at the same point
vprobe IN fb dc 0 ac 1
iprobe 0 IN dc 0 ac 0

.control
* where gmin and source stepping fail, the end of a 3 ms transient is taken as the operating point
optran 1 1 1 1u 3m 0
set worst_pm = 1e9
set worst_gain_325k = 1e9
set worst_gain_650k = 1e9
set worst_phase_error = -1

foreach code 0 8 15
  if $code = 0
    alterparam trim0=0
    alterparam trim1=0
    alterparam trim2=0
    alterparam trim3=0
  end
  if $code = 8
    alterparam trim0=0
    alterparam trim1=0
    alterparam trim2=0
    alterparam trim3=1
  end
  if $code = 15
    alterparam trim0=1
    alterparam trim1=1
    alterparam trim2=1
    alterparam trim3=1
  end
  reset

  * voltage probe
  ac dec 40 1k 10g
  let tv = -v(fb)/v(IN)
  set voltage_plot = $curplot

  * current probe, then both combined
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 40 1k 10g
  let ti = i(vprobe)/(1 - i(vprobe))
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  * margin at the last fall through 1, and the loop in the shaping band
  meas ac unity_hz when loop_db=0 fall=last
  meas ac unity_phase find loop_phase when loop_db=0 fall=last
  meas ac gain_325k find loop_mag at=325e3
  meas ac phase_325k find loop_phase at=325e3
  meas ac gain_650k find loop_mag at=650e3
  let pm = 180 + unity_phase
  let unity_mhz = unity_hz/1e6
  let phase_error = abs(phase_325k + 90)
  echo "pm_code{$code}_deg = $&pm"
  echo "unity_code{$code}_mhz = $&unity_mhz"
  echo "loop_gain_325k_code{$code} = $&gain_325k"
  echo "loop_phase_325k_code{$code}_deg = $&phase_325k"
  echo "loop_gain_650k_code{$code} = $&gain_650k"

  * worst of the codes so far
  if pm < $worst_pm
    set worst_pm = $&pm
    set worst_unity = $&unity_mhz
  end
  if gain_325k < $worst_gain_325k
    set worst_gain_325k = $&gain_325k
  end
  if gain_650k < $worst_gain_650k
    set worst_gain_650k = $&gain_650k
  end
  if phase_error > $worst_phase_error
    set worst_phase_error = $&phase_error
  end

  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
end

echo "pm_deg = $worst_pm"
echo "unity_mhz = $worst_unity"
echo "loop_gain_325k = $worst_gain_325k"
echo "loop_phase_error_325k_deg = $worst_phase_error"
echo "loop_gain_650k = $worst_gain_650k"
.endc
.end
