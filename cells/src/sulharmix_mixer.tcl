source [file join [file dirname [info script]] .. .. tools schgen.tcl]
namespace import schgen::*

foreach k {0 1 2 3 4 5 6 7} { pin ipin PH$k }
foreach k {0 1 2 3 4 5 6 7} { pin ipin RET$k }
foreach port {RFP RFN MIP MIN MQP MQN VSS} { pin iopin $port }

# gate coupling and bias return
for {set k 0} {$k < 8} {incr k} {
    cap XCG$k 15.5 15.5 PH$k G$k "0.49 pF, 12x the gate load"
    res XRB$k 0.69 40 G$k RET$k VSS "19 kohm, 27x the 700 ohm phase source"
}

# straight pairs pass RFP to the + output, crossed pairs to the - output
set paths {
    0 MIP MIN   4 MIP MIN   2 MIN MIP   6 MIN MIP
    1 MQP MQN   5 MQP MQN   3 MQN MQP   7 MQN MQP
}
foreach {k fromp fromn} $paths {
    nfet XMS${k}P nfet_01v8_lvt 10 0.15 2 RFP G$k $fromp VSS "W 10 for about 180 ohm at the LO peak"
    nfet XMS${k}N nfet_01v8_lvt 10 0.15 2 RFN G$k $fromn VSS "same as its pair"
}

# return RF and LO products before the amplifiers
foreach node {MIP MIN MQP MQN} {
    cap XCS$node 31.5 31.5 $node VSS "2 pF, pole near 200 MHz with the mixer source"
}

write [file join [file dirname [info script]] .. sulharmix_mixer.sch] cells/src/sulharmix_mixer.tcl
