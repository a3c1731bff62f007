* ribe_network as a three-port: both drains and rfout, vdrain at AC ground

vp drain_p 0 dc 0 ac 0
vn drain_n 0 dc 0 ac 0
vo rfout 0 dc 0 ac 0
vvdrain vdrain 0 {vdrain_high}
xdut drain_p drain_n vdrain rfout 0 ribe_network

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* feed coil's DC resistance, one drain to vdrain
op
let feed_ohm = v(vdrain) / i(vp)
echo "dc_feed_ohm = $&feed_ohm"
destroy

* admittance columns: 1 V at one port, the others shorted, at the first
* 128 harmonics of each carrier in the band
foreach port vp vn vo
  alter $port acmag = 1
  foreach carrier 2.4e9 2.42e9 2.44e9 2.46e9 2.4835e9
    let top = 128 * $carrier
    ac lin 128 $carrier $&top
    let yp_re = real(-i(vp))
    let yp_im = imag(-i(vp))
    let yn_re = real(-i(vn))
    let yn_im = imag(-i(vn))
    let yo_re = real(-i(vo))
    let yo_im = imag(-i(vo))
    wrdata network_{$port}_{$carrier}.dat yp_re yp_im yn_re yn_im yo_re yo_im
    destroy
  end
  alter $port acmag = 0
end
.endc
