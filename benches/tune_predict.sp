* TUNE code predicted from the uncut die at 27 C, as wafer test sets it
* A control-section fragment; the deck declares tunecode, cuncut and ttune and includes search.sp.
* With every link closed, VOUT held at 1.2 V and no carrier, the capacitance across ANT_P
* and ANT_N at the carrier gives the die's MIM scale m = cuncut/cnominal, and the code is
* the one whose tank capacitance meets that of a typical die at code 3:
*   cuncut - m cstep (7 - code) = cnominal - 4 cstep
* cnominal and cstep are those of the typical die (tune_rule bench, tt).
let cnominal = 15.510e-12
let cstep = 0.6095e-12
alterparam rfmode=0
alterparam rhold=1
alterparam vh0=1.2
alterparam vh1=1.2
alterparam vh2=1.2
alterparam tune0=1
alterparam tune1=1
alterparam tune2=1
alterparam acv=1
reset
option temp=27
op
let ttune = v(tc)
destroy all
ac lin 1 13.56meg 13.56meg
let yport = i(vap)/(v(ant_p)-v(ant_n))
let cuncut = imag(yport)/(2*pi*13.56e6)
let scale = cuncut/cnominal
let exact = 7 - (cuncut - cnominal + 4*cstep)/(scale*cstep)
let tunecode = floor(exact + 0.5)
if tunecode < 0
  let tunecode = 0
end
if tunecode > 7
  let tunecode = 7
end
echo "trace tune predicted temp $&ttune capacitance $&cuncut exact $&exact"
destroy all
alterparam acv=0
let b0 = tunecode % 2
let b1 = floor(tunecode/2) % 2
let b2 = floor(tunecode/4)
alterparam tune0=$&b0
alterparam tune1=$&b1
alterparam tune2=$&b2
echo "trace code tune $&tunecode"
