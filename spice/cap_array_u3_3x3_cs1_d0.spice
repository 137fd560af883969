* cap_array_u3_3x3_cs1_d0

.subckt cap_array_u3_3x3_cs1_d0 A B SUM OUT VSS
XCI1 SUM OUT cap_cmim w=3u l=3u
XCI2 SUM OUT cap_cmim w=3u l=3u
XCI3 SUM OUT cap_cmim w=3u l=3u
XCI4 SUM OUT cap_cmim w=3u l=3u
XCS1 B A cap_cmim w=3u l=3u
XCI5 SUM OUT cap_cmim w=3u l=3u
XCI6 SUM OUT cap_cmim w=3u l=3u
XCI7 SUM OUT cap_cmim w=3u l=3u
XCI8 SUM OUT cap_cmim w=3u l=3u
XCD1 VSS VSS cap_cmim w=3u l=3u
XCD2 VSS VSS cap_cmim w=3u l=3u
XCD3 VSS VSS cap_cmim w=3u l=3u
XCD4 VSS VSS cap_cmim w=3u l=3u
XCD5 VSS VSS cap_cmim w=3u l=3u
XCD6 VSS VSS cap_cmim w=3u l=3u
XCD7 VSS VSS cap_cmim w=3u l=3u
XCD8 VSS VSS cap_cmim w=3u l=3u
XCD9 VSS VSS cap_cmim w=3u l=3u
XCD10 VSS VSS cap_cmim w=3u l=3u
XCD11 VSS VSS cap_cmim w=3u l=3u
XCD12 VSS VSS cap_cmim w=3u l=3u
XCD13 VSS VSS cap_cmim w=3u l=3u
XCD14 VSS VSS cap_cmim w=3u l=3u
XCD15 VSS VSS cap_cmim w=3u l=3u
XCD16 VSS VSS cap_cmim w=3u l=3u
.ends cap_array_u3_3x3_cs1_d0
