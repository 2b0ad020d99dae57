* storage nodes that the column_change_full bench scores, written by benches/patterns.py, do not edit
.save v(xram.xarray.xr2c0.q) v(xram.xarray.xr2c4.q) v(xram.xarray.xr2c8.q) v(xram.xarray.xr2c12.q)
.save v(xram.xarray.xr2c1.q) v(xram.xarray.xr2c5.q) v(xram.xarray.xr2c9.q) v(xram.xarray.xr2c13.q)
.save v(xram.xarray.xr2c2.q) v(xram.xarray.xr2c6.q) v(xram.xarray.xr2c10.q) v(xram.xarray.xr2c14.q)
.save v(xram.xarray.xr2c3.q) v(xram.xarray.xr2c7.q) v(xram.xarray.xr2c11.q) v(xram.xarray.xr2c15.q)
.save v(xram.xarray.xr5c0.q) v(xram.xarray.xr5c4.q) v(xram.xarray.xr5c8.q) v(xram.xarray.xr5c12.q)
.save v(xram.xarray.xr5c1.q) v(xram.xarray.xr5c5.q) v(xram.xarray.xr5c9.q) v(xram.xarray.xr5c13.q)
.save v(xram.xarray.xr5c2.q) v(xram.xarray.xr5c6.q) v(xram.xarray.xr5c10.q) v(xram.xarray.xr5c14.q)
.save v(xram.xarray.xr5c3.q) v(xram.xarray.xr5c7.q) v(xram.xarray.xr5c11.q) v(xram.xarray.xr5c15.q)
.save v(xram.xarray.xr10c0.q) v(xram.xarray.xr10c4.q) v(xram.xarray.xr10c8.q) v(xram.xarray.xr10c12.q)
.save v(xram.xarray.xr10c1.q) v(xram.xarray.xr10c5.q) v(xram.xarray.xr10c9.q) v(xram.xarray.xr10c13.q)
.save v(xram.xarray.xr10c2.q) v(xram.xarray.xr10c6.q) v(xram.xarray.xr10c10.q) v(xram.xarray.xr10c14.q)
.save v(xram.xarray.xr10c3.q) v(xram.xarray.xr10c7.q) v(xram.xarray.xr10c11.q) v(xram.xarray.xr10c15.q)
.save v(xram.xarray.xr13c0.q) v(xram.xarray.xr13c4.q) v(xram.xarray.xr13c8.q) v(xram.xarray.xr13c12.q)
.save v(xram.xarray.xr13c1.q) v(xram.xarray.xr13c5.q) v(xram.xarray.xr13c9.q) v(xram.xarray.xr13c13.q)
.save v(xram.xarray.xr13c2.q) v(xram.xarray.xr13c6.q) v(xram.xarray.xr13c10.q) v(xram.xarray.xr13c14.q)
.save v(xram.xarray.xr13c3.q) v(xram.xarray.xr13c7.q) v(xram.xarray.xr13c11.q) v(xram.xarray.xr13c15.q)
