* cap_array_u3_7x8_cs2_d2

.subckt cap_array_u3_7x8_cs2_d2 A B SUM OUT VSS
XCI1 SUM OUT cap_cmim w=3u l=3u
XCI2 SUM OUT cap_cmim w=3u l=3u
XCI3 SUM OUT cap_cmim w=3u l=3u
XCI4 SUM OUT cap_cmim w=3u l=3u
XCI5 SUM OUT cap_cmim w=3u l=3u
XCI6 SUM OUT cap_cmim w=3u l=3u
XCI7 SUM OUT cap_cmim w=3u l=3u
XCI8 SUM OUT cap_cmim w=3u l=3u
XCI9 SUM OUT cap_cmim w=3u l=3u
XCI10 SUM OUT cap_cmim w=3u l=3u
XCI11 SUM OUT cap_cmim w=3u l=3u
XCI12 SUM OUT cap_cmim w=3u l=3u
XCI13 SUM OUT cap_cmim w=3u l=3u
XCI14 SUM OUT cap_cmim w=3u l=3u
XCI15 SUM OUT cap_cmim w=3u l=3u
XCI16 SUM OUT cap_cmim w=3u l=3u
XCI17 SUM OUT cap_cmim w=3u l=3u
XCI18 SUM OUT cap_cmim w=3u l=3u
XCI19 SUM OUT cap_cmim w=3u l=3u
XCI20 SUM OUT cap_cmim w=3u l=3u
XCI21 SUM OUT cap_cmim w=3u l=3u
XCI22 SUM OUT cap_cmim w=3u l=3u
XCI23 SUM OUT cap_cmim w=3u l=3u
XCI24 SUM OUT cap_cmim w=3u l=3u
XCI25 SUM OUT cap_cmim w=3u l=3u
XCI26 SUM OUT cap_cmim w=3u l=3u
XCD1 VSS VSS cap_cmim w=3u l=3u
XCS1 B A cap_cmim w=3u l=3u
XCS2 B A cap_cmim w=3u l=3u
XCD2 VSS VSS cap_cmim w=3u l=3u
XCI27 SUM OUT cap_cmim w=3u l=3u
XCI28 SUM OUT cap_cmim w=3u l=3u
XCI29 SUM OUT cap_cmim w=3u l=3u
XCI30 SUM OUT cap_cmim w=3u l=3u
XCI31 SUM OUT cap_cmim w=3u l=3u
XCI32 SUM OUT cap_cmim w=3u l=3u
XCI33 SUM OUT cap_cmim w=3u l=3u
XCI34 SUM OUT cap_cmim w=3u l=3u
XCI35 SUM OUT cap_cmim w=3u l=3u
XCI36 SUM OUT cap_cmim w=3u l=3u
XCI37 SUM OUT cap_cmim w=3u l=3u
XCI38 SUM OUT cap_cmim w=3u l=3u
XCI39 SUM OUT cap_cmim w=3u l=3u
XCI40 SUM OUT cap_cmim w=3u l=3u
XCI41 SUM OUT cap_cmim w=3u l=3u
XCI42 SUM OUT cap_cmim w=3u l=3u
XCI43 SUM OUT cap_cmim w=3u l=3u
XCI44 SUM OUT cap_cmim w=3u l=3u
XCI45 SUM OUT cap_cmim w=3u l=3u
XCI46 SUM OUT cap_cmim w=3u l=3u
XCI47 SUM OUT cap_cmim w=3u l=3u
XCI48 SUM OUT cap_cmim w=3u l=3u
XCI49 SUM OUT cap_cmim w=3u l=3u
XCI50 SUM OUT cap_cmim w=3u l=3u
XCI51 SUM OUT cap_cmim w=3u l=3u
XCI52 SUM OUT cap_cmim w=3u l=3u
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
XCD17 VSS VSS cap_cmim w=3u l=3u
XCD18 VSS VSS cap_cmim w=3u l=3u
XCD19 VSS VSS cap_cmim w=3u l=3u
XCD20 VSS VSS cap_cmim w=3u l=3u
XCD21 VSS VSS cap_cmim w=3u l=3u
XCD22 VSS VSS cap_cmim w=3u l=3u
XCD23 VSS VSS cap_cmim w=3u l=3u
XCD24 VSS VSS cap_cmim w=3u l=3u
XCD25 VSS VSS cap_cmim w=3u l=3u
XCD26 VSS VSS cap_cmim w=3u l=3u
XCD27 VSS VSS cap_cmim w=3u l=3u
XCD28 VSS VSS cap_cmim w=3u l=3u
XCD29 VSS VSS cap_cmim w=3u l=3u
XCD30 VSS VSS cap_cmim w=3u l=3u
XCD31 VSS VSS cap_cmim w=3u l=3u
XCD32 VSS VSS cap_cmim w=3u l=3u
XCD33 VSS VSS cap_cmim w=3u l=3u
XCD34 VSS VSS cap_cmim w=3u l=3u
XCD35 VSS VSS cap_cmim w=3u l=3u
XCD36 VSS VSS cap_cmim w=3u l=3u
.ends cap_array_u3_7x8_cs2_d2
