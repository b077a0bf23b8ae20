* parameters, one continued across a comment and carrying ';' comments
.param
+ vth_shift = 0.01 ; a comment that hides nothing after it
* a comment line among the continuation lines
+ tox_ratio = {1.0*corner_factor} ; oxide
.param unused_by_anyone = 3
