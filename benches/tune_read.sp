* TUNE reading by transient, on the probe as wafer test takes it, uncut die at 27 C
* A control-section fragment; the deck sets readlevel, readdown and readstart and declares
* creading. VOUT rises to readlevel over the first us and falls to 0 V over 1 us from
* readdown; the pads carry vprobe a side from 1 us before readstart, and creading is the
* carrier-frequency admittance over 27 periods from readstart, over omega.
alterparam rfmode=0
alterparam rhold=1e15
alterparam vh0=0
alterparam vh1=0
alterparam vh2=0
alterparam probe=1
alterparam vtest=$&readlevel
alterparam tvup=0
alterparam tvdown=$&readdown
let tsignal = readstart - 1e-6
alterparam tprobe=$&tsignal
alterparam tune0=1
alterparam tune1=1
alterparam tune2=1
reset
option temp=27
save v(ANT_P) v(ANT_N) i(VTP) v(tc)
let readstop = readstart + 27/13.56e6
tran 0.5n $&readstop 0 0.5n
meas tran tread avg v(tc) from=$&readstart to=$&readstop

* quadrature sums of pad voltage and current
let omega = 2*pi*13.56e6
let vdiff = v(ANT_P) - v(ANT_N)
let ipad = -i(VTP)
let vsin = vdiff*sin(omega*time)
let vcos = vdiff*cos(omega*time)
let isin = ipad*sin(omega*time)
let icos = ipad*cos(omega*time)
meas tran avsin integ vsin from=$&readstart to=$&readstop
meas tran avcos integ vcos from=$&readstart to=$&readstop
meas tran aisin integ isin from=$&readstart to=$&readstop
meas tran aicos integ icos from=$&readstart to=$&readstop
let creading = (aicos*avsin - aisin*avcos)/(avsin*avsin + avcos*avcos)/omega
echo "trace tune read temp $&tread level $&readlevel down $&readdown start $&readstart capacitance $&creading"
destroy all
alterparam probe=0
alterparam vtest=0
alterparam tvdown=1
alterparam tprobe=0
