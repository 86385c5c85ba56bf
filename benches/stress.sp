Barley-Quad device voltage bench

.include $ROOT/spice/barley_quad.spice

.include $ROOT/benches/pins.inc
.include $ROOT/benches/start_noise.inc

* enable with a 100 ps edge
VEN ENS 0 PWL(0 0 2n 0 2.1n {vdd})

.options klu

* Every node is saved here, because the post measure reads every terminal of every MOS device. The
* function bench saves only its own nodes, so its mismatch samples run at their usual speed.
.save all

.control
* run from enable through the function bench's steady window
let t_close = 190e-9
tran 8p $&t_close

* hand every node voltage to the oxide measure, which deletes the file once read
set filetype=binary
write nodes.raw
echo "t_enable t_steady" > timing.txt
echo "2.05e-9 160e-9" >> timing.txt
.endc

.end
