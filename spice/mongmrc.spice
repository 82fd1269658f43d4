* mongmrc: high-Q section first, bias shared

* CORE
* Bias, the Miller code decoder, both sections and the wire loads, with each
* section's stage-2 drains, join and sense inputs left apart. midp and midn are the join of
* section 1, outp and outn that of section 2.
.subckt mongmrc_core vdd vss inp inn outp outn vcm ibias pd
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0
+ midp midn drain1p drain1n sense1p sense1n drain2p drain2n sense2p sense2n

xbias vdd vss ibias pd ib1_1 ib2_1 ib1_2 ib2_2 clamp mongmrc_bias
xdec vdd vss tcc_2 tcc_1 tcc_0 th1 th2 th3 th4 th5 th6 th7 mongmrc_decoder

xbq1 vdd vss inp inn midp midn vcm ib1_1 ib2_1 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 th1 th2 th3 th4 th5 th6 th7 drain1p drain1n sense1p sense1n mongmrc_biquad1
xbq2 vdd vss midp midn outp outn vcm ib1_2 ib2_2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 th1 th2 th3 th4 th5 th6 th7 drain2p drain2n sense2p sense2n mongmrc_biquad2

* wire loads, estimated: bias lines, the thermometer lines to both sections
* and the section-to-section run
cwb1 ib1_1 vss 50f
cwb2 ib2_1 vss 50f
cwb3 ib1_2 vss 50f
cwb4 ib2_2 vss 50f
cwcl clamp vss 80f
cwt1 th1 vss 60f
cwt2 th2 vss 60f
cwt3 th3 vss 60f
cwt4 th4 vss 60f
cwt5 th5 vss 60f
cwt6 th6 vss 60f
cwt7 th7 vss 60f
cwmp midp vss 60f
cwmn midn vss 60f
.ends

* MACRO
* Drain, join and sense of each section on one net.
.subckt mongmrc vdd vss inp inn outp outn vcm ibias pd
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0

xcore vdd vss inp inn outp outn vcm ibias pd
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0
+ midp midn midp midn midp midn outp outn outp outn mongmrc_core
.ends
