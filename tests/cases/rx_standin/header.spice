* Stand-in header: what signoff's $SIGNOFF_HEADER gives, less the kit's models.
.temp 27
.param vdd=1.8
