source [file join [file dirname [info script]] .. .. tools schgen.tcl]
namespace import schgen::*

pin iopin IREF
pin opin VCM
pin opin VBIAS
pin iopin IAMPI
pin iopin IAMPQ
pin iopin VDD
pin iopin VSS

# reference and sinks
nfet XMREF nfet_01v8 10 2 1 IREF IREF VSS VSS "20 uA diode, long for matching"
nfet XMAI nfet_01v8 5 2 1 IAMPI IREF VSS VSS "10 uA to the I amplifier"
nfet XMAQ nfet_01v8 5 2 1 IAMPQ IREF VSS VSS "10 uA to the Q amplifier"
nfet XMFEED nfet_01v8 2 2 1 PDIODE IREF VSS VSS "4 uA into the pfet mirror"
nfet XMDROP nfet_01v8 1 2 1 VBIAS IREF VSS VSS "2 uA through the drop resistor"

# replica feed
pfet XMPD pfet_01v8 2 2 1 PDIODE PDIODE VDD VDD "4 uA diode"
pfet XMPR pfet_01v8 2 2 1 REPLICA PDIODE VDD VDD "4 uA, 2 uA to the replica and 2 uA to the drop"

# replica has the switch length and current density near threshold, source at VCM like the switches
nfet XMREP nfet_01v8_lvt 2 0.15 1 REPLICA REPLICA VCM VSS "1 uA/um at L 0.15 sits near threshold"
res XRDROP 0.35 52.6 REPLICA VBIAS VSS "50 kohm, 100 mV at 2 uA"
cap XCVB 31.5 31.5 VBIAS VSS "2 pF, quiets the returns"

# common mode at VDD/3
res XRCM1 1.41 14.3 VDD VCMTOP VSS "6 kohm"
res XRCM2 1.41 14.3 VCMTOP VCM VSS "6 kohm"
res XRCM3 1.41 14.3 VCM VSS VSS "6 kohm, 100 uA divider holds the replica current to 8 mV"
cap XCCM 50 50 VCM VSS "5 pF"

write [file join [file dirname [info script]] .. sulharmix_bias.sch] cells/src/sulharmix_bias.tcl
