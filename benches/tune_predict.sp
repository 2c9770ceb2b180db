* TUNE code predicted from the unpowered uncut die at 27 C, as wafer test cuts it
* A control-section fragment; the deck declares tunecode, cuncut and ttune and includes
* search.sp. Every link closed, the board lifted, VOUT and GND held at 0 V and no
* carrier: the capacitance C7 across ANT_P and ANT_N at the carrier, 5 mV a side
* (tune_read.sp), sets the code (tune_cut.sp).
* Powered with no carrier, each pump stage's cross-coupled pair latches either way and
* the readings of its states lie up to 2 pF apart, so the die is read unpowered.
.include tune_read.sp
.include tune_cut.sp
echo "trace tune predicted temp $&ttune capacitance $&cuncut exact $&exact"
let b0 = tunecode % 2
let b1 = floor(tunecode/2) % 2
let b2 = floor(tunecode/4)
alterparam tune0=$&b0
alterparam tune1=$&b1
alterparam tune2=$&b2
echo "trace code tune $&tunecode"
