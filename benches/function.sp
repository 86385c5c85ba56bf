Barley-Quad function bench

.include $ROOT/spice/barley_quad.spice

.include $ROOT/benches/pins.inc

* steady window and start noise
* The window opens once the wells have absorbed the cores' rectified current and the loop has settled:
* 210 ns after EN at 1.62 V, where the cores start last (up to 90 ns after EN) and the loop settles about
* 160 ns after EN; 160 ns at 1.8 V; 70 ns at 1.98 V, where the cores run within 5 ns and the loop rests at
* VDD. --at t_open moves it.
.param t_open={vdd < 1.7 ? 210n : vdd < 1.9 ? 160n : 70n}
.csparam t_open={t_open}
* The start noise only seeds the start, so it stops once both cores run with margin (t_noise). It has the
* density of start_noise.inc (0.67 uA rms every 50 ps a tank node), drawn from the run's seed into the PWL
* sources below, because start_noise.inc's sources would force a time point every 50 ps through the window.
.param t_noise={vdd < 1.7 ? 100n : 30n}
.csparam t_noise={t_noise}
INIP xdut.ip 0 PWL(0 0 1n 0)
ININ xdut.in 0 PWL(0 0 1n 0)
INQP xdut.qp 0 PWL(0 0 1n 0)
INQN xdut.qn 0 PWL(0 0 1n 0)

* enable with a 100 ps edge
VEN ENS 0 PWL(0 0 2n 0 2.1n {vdd})

.options klu

.save v(sup) i(vsup) v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o)
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vwell)
.save v(xdut.vdds_i) v(xdut.vdds_q)
.save v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn)
.save v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)
.save @m.xdut.xcore.xhi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xhq.msky130_fd_pr__pfet_01v8[id]

.control
* start noise: one seeded draw every 50 ps up to t_noise, then none
let n_noise = floor(t_noise/50e-12)
let t_draw = vector(n_noise)*50e-12
let pwl_noise = vector(2*n_noise + 2)
foreach source inip inin inqp inqn
  let i_draw = sgauss(t_draw)*0.67e-6
  let k = 0
  while k < n_noise
    let pwl_noise[2*k] = t_draw[k]
    let pwl_noise[2*k + 1] = i_draw[k]
    let k = k + 1
  end
  let pwl_noise[2*n_noise] = n_noise*50e-12
  let pwl_noise[2*n_noise + 1] = 0
  alter @$source[pwl] = pwl_noise
end

* run from enable into a 30 ns steady window; 10 ps steps hold the lag within 0.02 deg of 8 ps ones
let t_close = t_open + 30e-9
tran 10p $&t_close

* supply power and well level over the steady window
meas tran isup avg i(vsup) from=$&t_open to=$&t_close
meas tran vsup avg v(sup) from=$&t_open to=$&t_close
meas tran vwell avg v(xdut.vwell) from=$&t_open to=$&t_close
meas tran vdds avg v(xdut.vdds_i) from=$&t_open to=$&t_close
meas tran icore_i avg @m.xdut.xcore.xhi.msky130_fd_pr__pfet_01v8[id] from=$&t_open to=$&t_close
meas tran icore_q avg @m.xdut.xcore.xhq.msky130_fd_pr__pfet_01v8[id] from=$&t_open to=$&t_close
let p_mw = -isup*vsup*1e3
let fwd_v = vdds - vwell
let i_core_i_ma = abs(icore_i)*1e3
let i_core_q_ma = abs(icore_q)*1e3
let p_cores_mw = (i_core_i_ma + i_core_q_ma)*vsup
let p_other_mw = p_mw - p_cores_mw
print p_mw fwd_v i_core_i_ma i_core_q_ma p_cores_mw p_other_mw

* hand the waveforms to the post measure
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vtune) v(ip_o) v(in_o) v(qp_o) v(qn_o) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vwell) v(xdut.vdds_i) v(xdut.vdds_q) v(xdut.xcore.iwp) v(xdut.xcore.iwn) v(xdut.xcore.qwp) v(xdut.xcore.qwn) v(xdut.xcore.xvi.gp) v(xdut.xcore.xvi.gn) v(xdut.xcore.xvq.gp) v(xdut.xcore.xvq.gn)
echo "t_enable t_steady" > timing.txt
echo "2.05e-9 $&t_open" >> timing.txt
.endc

.end
