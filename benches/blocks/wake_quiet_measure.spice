* The measurement of benches/blocks/wake_quiet.sp and wake_quiet_mismatch.sp, included after the
* tone (benches/blocks/wake_tone.spice): wake_max_frac, the highest v(wake) over the 3 us over vdd,
* and as a reading the threshold in % of the detector's current before the tone.
.control
let wmax = -100
let rl0 = -1
meas tran wmax max v(wake) from=0 to=3u
meas tran rl0 avg v(xwake.rl) from=2n to=9n
let thr = (rl0/dl0 - 1)*100
echo "the threshold is $&thr% of the detector's current"
if wmax < -10
  echo "ERROR: the highest v(wake) was not measured"
else
  let frac = wmax/$vdds
  echo "wake_max_frac = $&frac"
end
.endc
