* ccp_n_abba, extracted by Magic
.subckt ccp_n_abba DA DB GA GB S VSS
C1 DA VSS 3e-15
C2 DA DB 2ff
.ends ccp_n_abba
