* keepers for nodes with no DC path, 10 Mohm to sources that the control section sets
rkeepholdp xdut.holdp keepholdp 10meg
rkeepholdn xdut.holdn keepholdn 10meg
vkeepholdp keepholdp 0 {vcm}
vkeepholdn keepholdn 0 {vcm}
rkeepgatep xdut.xcore.xsamplerp.gate keepgatep 10meg
rkeepgaten xdut.xcore.xsamplern.gate keepgaten 10meg
vkeepgatep keepgatep 0 {vcm}
vkeepgaten keepgaten 0 {vcm}
