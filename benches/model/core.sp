HOOD model bench: clamp core
* ----------------------------------------------------------------------------------------------------------------------
* core.sp : detector time constant, trigger inverter transfer, clamp current and pin capacitance of the clamp core
* ----------------------------------------------------------------------------------------------------------------------
* model_inc.spice (written by run.tcl in the run folder) holds the corner's models and the cells; hood_esd is the
* extracted core, and hood_esd_probe is the same netlist with N_RC and N_G brought out and the clamp's gate (GC) and
* drain (DC) parted from them, so that each piece can be forced on its own.
.include model_inc.spice
.csparam vnom={vdd}

* The core as it is, on a rail ramp: 0 to VDD in 2 us, then held
vrail rail 0 pwl(0 0 2u {vdd} 3u {vdd})
xcore rail 0 hood_esd

* The probe copy: rail, detector node, inverter output and clamp gate forced, clamp drain on its own source.
* The inverter's output source is switched in only where the output is forced.
vrp   railp 0 0
vrcp  nrcp  0 0
vngp  ngf   0 0
rngp  ngf   ngp 1e12
vgcp  gcp   0 0
vdcp  dcp   0 0
xprb  railp 0 nrcp ngp gcp dcp hood_esd_probe

.control
* Pin capacitance at half the supply, from the imaginary part at 100 MHz, where the detector is its resistor alone
let vhalf = vnom/2
alter vrail dc = $&vhalf
alter vrail ac = 1
ac lin 1 100meg 100meg
let c_core = -imag(i(vrail))/(2*pi*100e6)
print c_core
alter vrail ac = 0

* Detector on the ramp: rail and detector node on a 1 ns grid, for the fit of tau_d·dv_rc/dt = V - v_rc
tran 1n 3u
linearize v(rail) v(xcore.n_rc)
wrdata core_ramp.dat v(rail) v(xcore.n_rc)
let lag = v(rail) - v(xcore.n_rc)
meas tran lag50 find lag at=1.0u
print lag50

* Detector resistor: rail at half the supply, its node 50 mV under it
let vrc = vhalf - 0.05
alter vrp dc = $&vhalf
alter vrcp dc = $&vrc
op
let r_det = 0.05/i(vrcp)
print r_det

* Capacitance of the clamp gate node (clamp gate and inverter output forced together), rail at half the supply,
* inverter low: all of it, and the parts that couple it to the rail (with the clamp's drain) and to the detector node
alter vrcp dc = $&vhalf
alter vdcp dc = $&vhalf
alter rngp r = 1e-3
alter vngp ac = 1
alter vgcp ac = 1
ac lin 1 100meg 100meg
let c_g = -imag(i(vngp) + i(vgcp))/(2*pi*100e6)
print c_g
alter vngp ac = 0
alter vgcp ac = 0
alter vrp ac = 1
alter vdcp ac = 1
ac lin 1 100meg 100meg
let c_gr = imag(i(vngp) + i(vgcp))/(2*pi*100e6)
print c_gr
alter vrp ac = 0
alter vdcp ac = 0
alter vrcp ac = 1
ac lin 1 100meg 100meg
let c_grc = imag(i(vngp) + i(vgcp))/(2*pi*100e6)
print c_grc
alter vrcp ac = 0

* Inverter transistors: the detector node swept at each rail and output voltage, the output forced.
* PMOS current: from the rail less the detector resistor's; NMOS current: the PMOS's less what the output source takes.
foreach vr 0.15 0.3 0.5 0.7 1.0 1.3
  alter vrp dc = $vr
  alter vdcp dc = $vr
  foreach vg 0.02 0.05 0.15 0.3 0.6 1.0
    if $vg lt $vr
      alter vngp dc = $vg
      dc vrcp 0 $vr 10m
      let ip = -i(vrp) - i(vrcp)
      let in = ip - i(vngp)
      wrdata inv_{$vr}_{$vg}.dat ip in
    end
  end
end
alter rngp r = 1e12

* Inverter transfer: the detector node swept at each rail voltage, output free, clamp gate held low
foreach vr 0.15 0.25 0.35 0.5 0.7 0.9 1.1 1.3
  alter vrp dc = $vr
  alter vdcp dc = $vr
  dc vrcp 0 $vr 2m
  wrdata inv_{$vr}.dat v(ngp)
end

* Clamp drain current against its gate at each drain voltage, detector node at the rail (inverter low)
foreach vd 0.05 0.1 0.2 0.4 0.7 1.0 1.3
  alter vrp dc = $vd
  alter vrcp dc = $vd
  alter vdcp dc = $vd
  dc vgcp 0 1.3 10m
  let iclamp = -i(vdcp)
  wrdata clamp_{$vd}.dat iclamp
end
.endc
.end
