* stub_header.spice  Corner header of the stub cells
.param vdd=1.8
