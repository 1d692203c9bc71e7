* pins.inc: the sources on the phaser's sign and magnitude pins (isg im5..im0 qsg qm5..qm0),
* all at 0 V until a deck's control section sets a decoder state with 'alter'.
visg isg 0 dc 0
vim5 im5 0 dc 0
vim4 im4 0 dc 0
vim3 im3 0 dc 0
vim2 im2 0 dc 0
vim1 im1 0 dc 0
vim0 im0 0 dc 0
vqsg qsg 0 dc 0
vqm5 qm5 0 dc 0
vqm4 qm4 0 dc 0
vqm3 qm3 0 dc 0
vqm2 qm2 0 dc 0
vqm1 qm1 0 dc 0
vqm0 qm0 0 dc 0
