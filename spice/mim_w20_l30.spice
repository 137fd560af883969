* mim_w20_l30

.subckt mim_w20_l30 TOP BOT
XC1 TOP BOT cap_cmim w=20u l=30u
.ends mim_w20_l30
