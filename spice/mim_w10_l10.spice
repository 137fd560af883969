* mim_w10_l10

.subckt mim_w10_l10 TOP BOT
XC1 TOP BOT cap_cmim w=10u l=10u
.ends mim_w10_l10
