* board and tester around the macro

xdut rfin rfout vdd 0 vss_in ibias trim0 trim1 trim2 trim3 en vb1_test breadthband_sg13g2

.include ibias_sink.inc
.include ../tester.inc
