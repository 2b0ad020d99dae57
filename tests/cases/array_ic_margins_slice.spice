* storage nodes of the array from the margins background
* typed out by netlist/array.py --ic margins --path xarray --columns 4, do not edit
.ic v(xarray.xr0c0.q)={vsup}
.ic v(xarray.xr0c1.q)=0
.ic v(xarray.xr0c2.q)={vsup}
.ic v(xarray.xr0c3.q)=0
.ic v(xarray.xr1c0.q)=0
.ic v(xarray.xr1c1.q)={vsup}
.ic v(xarray.xr1c2.q)=0
.ic v(xarray.xr1c3.q)={vsup}
.ic v(xarray.xr2c0.q)={vsup}
.ic v(xarray.xr2c1.q)=0
.ic v(xarray.xr2c2.q)={vsup}
.ic v(xarray.xr2c3.q)=0
.ic v(xarray.xr3c0.q)=0
.ic v(xarray.xr3c1.q)={vsup}
.ic v(xarray.xr3c2.q)=0
.ic v(xarray.xr3c3.q)={vsup}
.ic v(xarray.xr4c0.q)={vsup}
.ic v(xarray.xr4c1.q)=0
.ic v(xarray.xr4c2.q)={vsup}
.ic v(xarray.xr4c3.q)=0
.ic v(xarray.xr5c0.q)=0
.ic v(xarray.xr5c1.q)={vsup}
.ic v(xarray.xr5c2.q)=0
.ic v(xarray.xr5c3.q)={vsup}
.ic v(xarray.xr6c0.q)={vsup}
.ic v(xarray.xr6c1.q)=0
.ic v(xarray.xr6c2.q)={vsup}
.ic v(xarray.xr6c3.q)=0
.ic v(xarray.xr7c0.q)=0
.ic v(xarray.xr7c1.q)={vsup}
.ic v(xarray.xr7c2.q)=0
.ic v(xarray.xr7c3.q)={vsup}
.ic v(xarray.xr8c0.q)={vsup}
.ic v(xarray.xr8c1.q)=0
.ic v(xarray.xr8c2.q)={vsup}
.ic v(xarray.xr8c3.q)=0
.ic v(xarray.xr9c0.q)=0
.ic v(xarray.xr9c1.q)={vsup}
.ic v(xarray.xr9c2.q)=0
.ic v(xarray.xr9c3.q)={vsup}
.ic v(xarray.xr10c0.q)={vsup}
.ic v(xarray.xr10c1.q)=0
.ic v(xarray.xr10c2.q)={vsup}
.ic v(xarray.xr10c3.q)=0
.ic v(xarray.xr11c0.q)=0
.ic v(xarray.xr11c1.q)={vsup}
.ic v(xarray.xr11c2.q)=0
.ic v(xarray.xr11c3.q)={vsup}
.ic v(xarray.xr12c0.q)={vsup}
.ic v(xarray.xr12c1.q)=0
.ic v(xarray.xr12c2.q)={vsup}
.ic v(xarray.xr12c3.q)=0
.ic v(xarray.xr13c0.q)=0
.ic v(xarray.xr13c1.q)={vsup}
.ic v(xarray.xr13c2.q)=0
.ic v(xarray.xr13c3.q)={vsup}
.ic v(xarray.xr14c0.q)={vsup}
.ic v(xarray.xr14c1.q)=0
.ic v(xarray.xr14c2.q)={vsup}
.ic v(xarray.xr14c3.q)={vsup}
.ic v(xarray.xr15c0.q)=0
.ic v(xarray.xr15c1.q)={vsup}
.ic v(xarray.xr15c2.q)=0
.ic v(xarray.xr15c3.q)={vsup}
