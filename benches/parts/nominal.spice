* Board parts at their values
.param lg=8n ld=16n lg_scale=1 ld_scale=1 lg_q=10 ld_q=10 rfeed=10
