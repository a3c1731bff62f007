* Ribe output network alone: load at each drain over the cap corner
.include cells/ribe_network.spice

* Antiphase currents of 1 A into the drains give the differential mode.
idrive_p 0 drain_p dc 0 ac 1
idrive_n 0 drain_n dc 0 ac 1 180
vvdrain vdrain 0 0
xnet drain_p drain_n vdrain rfout 0 ribe_network
rload rfout 0 50

.control
set num_threads=1

* The load is read looking into the L-match coil, so the feed coils are opened at RF.
alter l.xnet.lfeed_p = 1
alter l.xnet.lfeed_n = 1

foreach harmonic 1 2 3
  let f = $harmonic * 2.44e9
  ac lin 1 $&f $&f
  let zr = real(v(drain_p))
  let zx = imag(v(drain_p))
  echo "z_re_h{$harmonic}_ohm = $&zr"
  echo "z_im_h{$harmonic}_ohm = $&zx"
end

* loss of the L-match and balun at f0: power into both drains over the power in the load
ac lin 1 2.44e9 2.44e9
let pin = real(v(drain_p)) / 2 - real(v(drain_n)) / 2
let pload = mag(v(rfout)) ^ 2 / 50 / 2
let loss = 10 * log10(pin / pload)
echo "loss_db = $&loss"
.endc

.end
