* 1T1C memory cell

* access device, storage node brought out as at the test site
.subckt cell_site wl bl sn vss
xacc bl wl sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends

* cell with MIM storage, cf in fF
.subckt cell wl bl plate vss cf=30
xsite wl bl sn vss cell_site
* square MIM by the kit equation; the storage node is the top plate
xcs sn plate sky130_fd_pr__cap_mim_m3_1 w={sqrt(cf/2)-0.15} l={sqrt(cf/2)-0.15}
.ends
