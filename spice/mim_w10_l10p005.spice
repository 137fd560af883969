* mim_w10_l10p005

.subckt mim_w10_l10p005 TOP BOT
XC1 TOP BOT cap_cmim w=10u l=10.005u
.ends mim_w10_l10p005
