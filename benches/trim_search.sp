* TRIM search at 27 C: the rising threshold closest to 0.875 V on the slow ramp
* A control-section fragment: the deck ramps VOUT as 0 to 0.7 V by 35 us, holds it to
* 45 us, then 2 mV/us to 1.05 V at 220 us, and declares best and trimcode.
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4)
  alterparam trim0=$&b0
  alterparam trim1=$&b1
  alterparam trim2=$&b2
  reset
  option temp=27
  tran 20n 220u 0 100n
  meas tran tsearch avg v(tc) from=1u to=220u
  let fr = v(flag)/(v(vout)+1e-6)
  meas tran frmax max fr from=50u to=220u
  meas tran frhold find fr at=40u
  let thr = 99
  if frmax > 0.55
    * a code already up at 40 us trips under 0.7 V, and its rise is not sought
    if frhold < 0.5
      meas tran trip when fr=0.5 rise=1 from=40u
      meas tran vtrip find v(vout) at=trip
      let thr = vtrip
    end
  end
  echo "trace trim $code temp $&tsearch threshold $&thr"
  if abs(thr-0.875) < abs(best-0.875)
    let best = thr
    let trimcode = $code
  end
  destroy all
end
let b0 = trimcode % 2
let b1 = floor(trimcode/2) % 2
let b2 = floor(trimcode/4)
alterparam trim0=$&b0
alterparam trim1=$&b1
alterparam trim2=$&b2
echo "trace code trim $&trimcode"
