# mazebufgen symbolic layout (a written test case: output route blocked)
sym 1
cell classic_inv_1 kind inv style classic drive 1
sites 3
grid cols 6 rows 16
pin A input
pin Y output
function Y = !A
device MN nfet Y A VGND 0.52 1 split main
device MP pfet Y A VPWR 0.84 1 split main
row bot n w 0.52 contacts VGND,Y gates A fingers 0 links 1 islands 0,0
row bot p w 0.84 contacts VPWR,Y gates A fingers 1 links 1 islands 0,0
row top n w 0.65 contacts -,- gates - fingers -1 links 0 islands -1,-1
row top p w 0.96 contacts -,- gates - fingers -1 links 0 islands -1,-1
# written as obstructions: the right-hand li1 column at the gate-contact row and the whole met1 row above the
# nfet row are blocked, so Y has no way from its nfet drain to its pfet drain.
block li1 5 3
block met1 1 3
block met1 2 3
block met1 3 3
block met1 4 3
block met1 5 3
end
