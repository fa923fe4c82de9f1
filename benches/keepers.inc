* keepers for nodes with no DC path, 10 Mohm to sources that the control section sets
rkeepholdp xdut.holdp keepholdp 10meg
rkeepholdn xdut.holdn keepholdn 10meg
vkeepholdp keepholdp 0 {vcm}
vkeepholdn keepholdn 0 {vcm}
rkeepgatep xdut.xcore.xsamplerp_gate keepgatep 10meg
rkeepgaten xdut.xcore.xsamplern_gate keepgaten 10meg
vkeepgatep keepgatep 0 {vcm}
vkeepgaten keepgaten 0 {vcm}

* lift the floating wells to their track level
* In track a switch well floats on its 150 kohm resistor at the level that the edges
* leave on it. Current sources set that level in the operating point because they
* add no noise and no conductance.
ikeepwellp 0 xdut.wellp dc 0
ikeepwelln 0 xdut.welln dc 0
