HOOD model bench: wake-up of the whole macro on transistors
* ----------------------------------------------------------------------------------------------------------------------
* wake.sp : the wake bench's circuit and measurements, plus pg_raw's first rise and the waveforms
* ----------------------------------------------------------------------------------------------------------------------
* The wake bench's own circuit, stimulus and load (benches/wake_circuit.spice), on the same cells: model_inc.spice
* holds the corner's models and cells (the extracted clamp core among them), and model_hood.spice the levels above
* (spice/hood_header.spice, spice/hood.spice and spice/hood_seq_cosim.spice, written by run.tcl without the core's
* schematic and with the sequencer's compiled path resolved). benches/wake_circuit.spice and benches/meas/wake.ctl are
* found on the project's source path.
.include model_inc.spice
.include model_hood.spice
.include benches/wake_circuit.spice
xdut   vdd 0 vddg vddg_esd vref clk rst_n en pg timeout hood
vprobe vddg vddg_esd 0

.include benches/meas/wake.ctl

.control
* The wake-up time: enable to pg_raw's first rise, and the rail then
meas tran t_raw_rise when v(xdut.pg_raw)=$&half rise=1
meas tran v_rail_raw find v(vddg) at=t_raw_rise
let t_wake_us = (t_raw_rise - t_en_rise)*1e6
echo "t_wake_us = $&t_wake_us"
echo "t_en_ns = $&t_en_rise"
echo "v_rail_raw = $&v_rail_raw"
echo "v_rail_en = $&v_rail_en"
* Waveforms for the comparison with the model, on a 1 ns grid
linearize v(vddg) v(xdut.pg_raw) i(vprobe) v(xdut.xcore.xesd.n_rc) v(xdut.xcore.xesd.n_g)
wrdata wake_tran.dat v(vddg) v(xdut.pg_raw) i(vprobe) v(xdut.xcore.xesd.n_rc) v(xdut.xcore.xesd.n_g)
.endc
.end
