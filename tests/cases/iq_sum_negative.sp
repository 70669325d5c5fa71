Known-answer case of the iq bench's sum: a negative logic figure, so the sum must fail
* ----------------------------------------------------------------------------------------------------------------------
* iq_sum_negative.sp : benches/iq/sum.tcl on the logs iq_sum_core.txt and iq_sum_logic_negative.txt
* ----------------------------------------------------------------------------------------------------------------------
* expect error
* The circuit is only there for ngspice to run the control section.
vdummy a 0 1
rdummy a 0 1k
.control
op
shell tclsh benches/iq/sum.tcl tests/cases/iq_sum_core.txt tests/cases/iq_sum_logic_negative.txt
.endc
.end
