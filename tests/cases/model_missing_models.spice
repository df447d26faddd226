* Header whose model file is missing
.include "/nonexistent/sky130A/models.spice"
.temp 27
.param vdd=1.8
