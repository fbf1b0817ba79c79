* A subcircuit that never ends

.subckt stages in out vdd vss
Na1 out in vdd vdd pmos_rvt nfin=2
Na2 out in vss vss nmos_rvt nfin=2
