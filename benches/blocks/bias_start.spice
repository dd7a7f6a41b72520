bias start-up from a supply ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref iref 0 0.5u
Xbias vdd 0 iref bn bp cn cp vref bias

* MEASURED UNIT PAIRS
XNB sink_mid bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC sink cn sink_mid 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsink sink load_mid 0
XPB source_mid bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC source cp source_mid load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsource load_mid source 0

* GATE LOADS
* A dozen pairs on each polarity, fed from their own supply so that idd counts the block alone.
Vload load_vdd 0 pwl(0 0 10u {vdd})
Vmid load_mid 0 pwl(0 0 10u {vdd/2})
XLNB1 load_sink_mid1 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC1 load_mid cn load_sink_mid1 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB2 load_sink_mid2 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC2 load_mid cn load_sink_mid2 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB3 load_sink_mid3 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC3 load_mid cn load_sink_mid3 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB4 load_sink_mid4 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC4 load_mid cn load_sink_mid4 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB5 load_sink_mid5 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC5 load_mid cn load_sink_mid5 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB6 load_sink_mid6 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC6 load_mid cn load_sink_mid6 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB7 load_sink_mid7 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC7 load_mid cn load_sink_mid7 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB8 load_sink_mid8 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC8 load_mid cn load_sink_mid8 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB9 load_sink_mid9 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC9 load_mid cn load_sink_mid9 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB10 load_sink_mid10 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC10 load_mid cn load_sink_mid10 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB11 load_sink_mid11 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC11 load_mid cn load_sink_mid11 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB12 load_sink_mid12 bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNC12 load_mid cn load_sink_mid12 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPB1 load_source_mid1 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC1 load_mid cp load_source_mid1 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB2 load_source_mid2 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC2 load_mid cp load_source_mid2 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB3 load_source_mid3 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC3 load_mid cp load_source_mid3 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB4 load_source_mid4 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC4 load_mid cp load_source_mid4 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB5 load_source_mid5 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC5 load_mid cp load_source_mid5 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB6 load_source_mid6 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC6 load_mid cp load_source_mid6 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB7 load_source_mid7 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC7 load_mid cp load_source_mid7 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB8 load_source_mid8 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC8 load_mid cp load_source_mid8 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB9 load_source_mid9 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC9 load_mid cp load_source_mid9 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB10 load_source_mid10 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC10 load_mid cp load_source_mid10 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB11 load_source_mid11 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC11 load_mid cp load_source_mid11 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB12 load_source_mid12 bp load_vdd load_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC12 load_mid cp load_source_mid12 load_vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vdd) i(vsink) i(vsource) v(vref)
* Keep the step at 1 us or less. With 5 us steps the kit's behavioural xhigh_po resistors creep
* for about 1 ms after the ramp at ff_cold, which looks like a slow start-up but is numerical.
tran 0.2u 6m 0 1u

* SETTLING
let sink_i = -i(vsink)
let source_i = -i(vsource)
let n = length(sink_i)
let sink_error = abs(sink_i/sink_i[n-1] - 1)
let source_error = abs(source_i/source_i[n-1] - 1)
let vref_error = abs(v(vref)/v(vref)[n-1] - 1)
meas tran sink_settle when sink_error=0.01 cross=last
meas tran source_settle when source_error=0.01 cross=last
meas tran vref_settle when vref_error=0.01 cross=last
let start_us = 1e6*max(sink_settle, source_settle)
let vref_start_ms = 1e3*vref_settle

* FINAL STATE
meas tran idd avg i(vdd) from=5m to=6m
let idd_ua = -1e6*idd
let sink_end_ua = 1e6*sink_i[n-1]
let source_end_ua = 1e6*source_i[n-1]
print start_us vref_start_ms idd_ua sink_end_ua source_end_ua
.endc
.end
