Known-answer case of the iq bench's sum: 6.5 uA of core and 2.25 uA of logic
* ----------------------------------------------------------------------------------------------------------------------
* iq_sum_known.sp : benches/iq/sum.tcl on the logs iq_sum_core.txt and iq_sum_logic.txt
* ----------------------------------------------------------------------------------------------------------------------
* expect iq_ua       = 8.750 0.0005
* expect iq_core_ua  = 6.500 0.0005
* expect iq_logic_ua = 2.250 0.0005
* The circuit is only there for ngspice to run the control section.
vdummy a 0 1
rdummy a 0 1k
.control
op
shell tclsh benches/iq/sum.tcl tests/cases/iq_sum_core.txt tests/cases/iq_sum_logic.txt
.endc
.end
