* two transients
.control
tran 0.4p 2.0005n 0 0.4p
reset
tran 0.4p 1.5005n 0 0.4p
.endc
