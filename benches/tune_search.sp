* TUNE search at 27 C: the strap code that drives the most current into the rail
* held at 1.2 V at -12 dBm. A control-section fragment; the deck declares bestcurrent
* and tunecode and includes search.sp.
alterparam rfmode=2
alterparam rhold=1
alterparam vh0=1.2
alterparam vh1=1.2
alterparam vh2=1.2
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4)
  alterparam tune0=$&b0
  alterparam tune1=$&b1
  alterparam tune2=$&b2
  reset
  option temp=27
  tran 1n 2.5u 0 0.35n
  meas tran tsearch avg v(tc) from=1u to=2.5u
  meas tran ihold avg i(VH) from=1.4676u to=2.5u
  echo "trace tune $code temp $&tsearch current $&ihold"
  if ihold > bestcurrent
    let bestcurrent = ihold
    let tunecode = $code
  end
  destroy all
end
let b0 = tunecode % 2
let b1 = floor(tunecode/2) % 2
let b2 = floor(tunecode/4)
alterparam tune0=$&b0
alterparam tune1=$&b1
alterparam tune2=$&b2
echo "trace code tune $&tunecode"
