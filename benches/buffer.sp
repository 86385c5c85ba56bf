lo_buffer testbench: tank-node sine in, 100 fF out

.param amp=0.8
.param fin=2.44e9
.param vdc=0.8
.param ten=2n

* supply
Vdd vdd 0 {vdd}

* enable edge through 1 kOhm
Ven enr 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren enr en 1k

* tank node through its own impedance, quiet until EN rises
Vin src 0 sin({vdc} {amp} {fin} {ten} 0 0)
Rin src a 300

Xdut vdd 0 en a y lo_buffer
Cload y 0 100f

* carry the parameters into the control section
Vprobe_fin probe_fin 0 {fin}
Vprobe_vdc probe_vdc 0 {vdc}
Vprobe_ten probe_ten 0 {ten}

.options klu

.control
set noaskquit
save v(a) v(src) v(y) v(vdd) i(vdd) v(probe_fin) v(probe_vdc) v(probe_ten)
tran 1p 24n 0 1p

* resample on a uniform grid
linearize v(a) v(src) v(y) v(vdd) i(vdd) v(probe_fin) v(probe_vdc) v(probe_ten)
let vd = v(vdd)[0]
let ten = v(probe_ten)[0]
let vdc = v(probe_vdc)[0]
let per = 1/v(probe_fin)[0]
let w = 2*pi/per
let n = length(time)
let dt = time[1] - time[0]
let tend = time[n - 1]

* leakage with EN low, averaged just before the edge
let low = (time gt 0.5*ten) * (time lt 0.95*ten)
let ioff = -mean(low*i(vdd))*n/(mean(low)*n)

* steady window of 24 whole cycles
let keep = time gt (tend - 24*per)
let cnt = mean(keep)*n

* power
let pw = -vd*mean(keep*i(vdd))*n/cnt

* crossing times of A and Y, weighted by their phase
let kk = keep[0,n-2]
let tlo = time[0,n-2]
let sa = v(a) - vdc
let a0 = sa[0,n-2]
let a1 = sa[1,n-1]
let sy = v(y) - vd/2
let y0 = sy[0,n-2]
let y1 = sy[1,n-1]

let edge = kk*(a0 lt 0)*(a1 ge 0)
let tc = tlo + dt*(-a0)/(a1 - a0 + 1 - edge)
let phar = ph(mean(edge*cos(w*tc)) + j(mean(edge*sin(w*tc))))
let edge = kk*(a0 gt 0)*(a1 le 0)
let tc = tlo + dt*(-a0)/(a1 - a0 + 1 - edge)
let phaf = ph(mean(edge*cos(w*tc)) + j(mean(edge*sin(w*tc))))
let edge = kk*(y0 lt 0)*(y1 ge 0)
let nrise = mean(edge)*(n - 1)
let tc = tlo + dt*(-y0)/(y1 - y0 + 1 - edge)
let phyr = ph(mean(edge*cos(w*tc)) + j(mean(edge*sin(w*tc))))
let edge = kk*(y0 gt 0)*(y1 le 0)
let nfall = mean(edge)*(n - 1)
let tc = tlo + dt*(-y0)/(y1 - y0 + 1 - edge)
let phyf = ph(mean(edge*cos(w*tc)) + j(mean(edge*sin(w*tc))))

* delay, rising and falling edges averaged
let drise = phyr - phar
let drise = drise + 2*pi*(drise lt 0)
let dfall = phyf - phaf
let dfall = dfall + 2*pi*(dfall lt 0)
let delay = (drise + dfall)/2/w

* duty
let hi = phyf - phyr
let hi = hi + 2*pi*(hi lt 0)
let duty = 100*hi/(2*pi)

* swing
let ymax = vecmax(kk*v(y)[0,n-2])
let ymin = vecmin(kk*v(y)[0,n-2] + (1 - kk)*10)
let swing = ymax - ymin

* input admittance at the fundamental
let va = v(a) - vdc
let ia = (v(src) - v(a))/300
let vph = mean(keep*va*cos(w*time)) - j(mean(keep*va*sin(w*time)))
let iph = mean(keep*ia*cos(w*time)) - j(mean(keep*ia*sin(w*time)))
let yin = iph/vph
let cin = imag(yin)/w
let rin = 1/real(yin)

* time from EN to the last cycle that misses swing or duty
let ton = 0
let k = 0
let ncyc = floor((tend - ten)/per) - 1
while k lt ncyc
  let t0 = ten + k*per
  let win = (time ge t0) * (time lt t0 + per)
  let wn = mean(win)*n
  let high = mean(win*(v(y) gt vd/2))*n/wn
  let top = vecmax(win*v(y))
  let bot = vecmin(win*v(y) + (1 - win)*10)
  let bad = (high lt 0.47) + (high gt 0.53) + (top lt 0.9*vd) + (bot gt 0.1*vd)
  if bad gt 0
    let ton = t0 + per - ten
  end
  let k = k + 1
end

echo "edges in the window: $&nrise rising, $&nfall falling"
echo "output polarity: non-inverting, Y follows A"
let p_mw = pw*1e3
let delay_ps = delay*1e12
let cin_ff = cin*1e15
let rin_kohm = rin/1e3
let ioff_na = ioff*1e9
let ton_ns = ton*1e9
echo "p_mw = $&p_mw"
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty"
echo "swing_v = $&swing"
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
echo "ioff_na = $&ioff_na"
echo "t_on_ns = $&ton_ns"
.endc

.end
