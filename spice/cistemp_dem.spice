* cistemp DEM: drawn unit array, its steering drive in kit cells, and the dump site

.subckt cistemp_dem VDD VSS VBP VBC EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 FORCE
xdrive VDD VSS EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 GF0 GF1 GF2 GF3 GF4 GF5 GF6 GF7 GD0 GD1 GD2 GD3 GD4 GD5 GD6 GD7 cistemp_demdrive
xarray VDD VBP VBC GF0 GF1 GF2 GF3 GF4 GF5 GF6 GF7 GD0 GD1 GD2 GD3 GD4 GD5 GD6 GD7 FORCE DUMP cistemp_demarray
xdump DUMP VSS cistemp_site
.ends cistemp_dem
