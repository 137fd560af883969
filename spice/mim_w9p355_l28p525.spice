* mim_w9p355_l28p525

.subckt mim_w9p355_l28p525 TOP BOT
XC1 TOP BOT cap_cmim w=9.355u l=28.525u
.ends mim_w9p355_l28p525
