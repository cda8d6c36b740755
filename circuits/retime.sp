.subckt retime a vdd vss
Nr a vss vss vss nmos_rvt l=20n nfin=1
.ends
