# Control rail above 1.0 V at the fast corner

The first corner runs of the bias testbench gave `vctl` = 0.955 V at typical and 1.003 V at fast, above the 1.0 V ceiling of the control rail.

The rail is a filtered rppd divider from vdd, so its DC value is a fixed share of the supply. A share of 0.796 puts 1.26 V at 1.003 V.

The divider top was lengthened to a share of 0.783. The rail is now 0.943 V at typical, 0.895 V at slow and 0.991 V at fast.
