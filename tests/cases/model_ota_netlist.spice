* two Miller capacitor pieces and one input unit, in extraction order
.subckt ia_input VGP VGN
X1 VGP cin cap_cmim l=80u w=80u
.ends ia_input
.subckt ia_ota VGP VGN OUT
X0 fold_p VBN VSS VSS sg13_lv_nmos w=0.43u l=40u
X36 comp OUT cap_cmim l=72.99999u w=72.99999u
X37 comp2 OUT cap_cmim l=10u w=10u
C1 comp VSS 1.2f
.ends ia_ota
