jalousie-clock behavioural loop, N = 18

.param vdd=0.7
* vlock is the open-loop lock value at band 3, refitted by the behavioural check
.param mult=2 band=3 vlock=0.400803 offset=0.5m
.param cint=6.8p tref=4n step=30p
.param first={2*tref+1n}
.include ../spice/behavioural.spice

vdd vdd 0 {vdd}
vss vss 0 0

* reference, 30 ps earlier from the first compared edge on, switched while both copies are low
vlate late 0 pulse(0 {vdd} {1n-10p} 20p 20p {tref/2-20p} {tref})
vearly early 0 pulse(0 {vdd} {1n-step-10p} 20p 20p {tref/2-20p} {tref})
bref ref 0 v = time < {first-tref/4} ? v(late) : v(early)

* controls
vmult0 mult0 0 {vdd*(mult-2*floor(mult/2))}
vmult1 mult1 0 {vdd*floor(mult/2)}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}
vacqup acq_up 0 0
vacqdn acq_dn 0 0
vpre vpre 0 {vlock+offset}

* start: preset released with the ring stalled, inj_en after the falling ref edge at 3 ns,
* restart at 5 ns, pfd_en after the falling edge at 7 ns, first comparison at 9 ns
vpreset preset 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
vinj inj_en 0 pwl(0 0 {1n+tref/2+50p} 0 {1n+tref/2+70p} {vdd})
vpfd pfd_en 0 pwl(0 0 {1n+3*tref/2+50p} 0 {1n+3*tref/2+70p} {vdd})

xline x line t1 t2 t3 vctrl band0 band1 band2 band3 vdd vss dline_b
xmux line ref sel selb x vdd vss injmux_b
xsel t1 t2 t3 line mult0 mult1 inj_en sel selb fb vdd vss selcnt_b
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd_b
xcp up upb dn dnb acq_up acq_dn preset vpre vctrl vdd vss cp_b
cint vctrl vss {cint}

.control
tran 1p 229.5n 0 2p
let reached = time[length(time)-1]
print reached

* injected-edge error, replaced line rise minus ref rise, from the first compared edge
let cycles = 56
let cycle = 1
let capture = 1
while cycle <= cycles
  let edge = cycle + 2
  meas tran ref_edge when v(ref)=0.35 rise=$&edge
  let since = ref_edge - 100p
  meas tran skew trig v(ref) val=0.35 rise=$&edge targ v(line) val=0.35 rise=1 td=$&since
  let error = skew*1e12
  if cycle = 1
    let first_error = error
  end
  if abs(error) > 15
    let capture = cycle + 1
  end
  echo "cycle $&cycle error_ps $&error"
  let cycle = cycle + 1
end
let final_error = error

* output cycles per reference cycle, x rises counted between compared edges
let edge = cycles + 2
meas tran tfirst when v(ref)=0.35 rise=3
meas tran tlast when v(ref)=0.35 rise=$&edge
let high = v(x) gt 0.35
let count = length(high)
let rises = (high[1,count-1] - high[0,count-2]) gt 0.5
let inside = (time[1,count-1] ge tfirst) * (time[1,count-1] lt tlast)
let cycles_per_reference = mean(rises*inside)*length(rises)/(cycles-1)

echo "first_error_ps $&first_error"
echo "capture_cycle $&capture"
echo "final_error_ps $&final_error"
echo "cycles_per_reference $&cycles_per_reference"

set wr_singlescale
set wr_vecnames
wrdata behavioural_loop.txt ref line x sel fb up dn vctrl xsel.fben
.endc
.end
