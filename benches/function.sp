cistemp whole channel, wide range, one DEM rotation at the corner's temperature

.param mode=0 site0=0 site1=0 hold=0
.include ../spice/cistemp.spice
.include channel.inc
.include record.ctl
.end
