*-----------------------------------------------------------------------------
* bench_loads.inc  loads of the small bench
*-----------------------------------------------------------------------------

XD  ph h  vload 0 drv k=3
XP  ph hp vload 0 drv k=1 kin=4
XA  en vload 0 amp k=1.5
XB  en vload 0 amp k=1
CW  ph 0 40f
XW  ph en 0 drawn_wiring

.subckt drawn_wiring ph en vss
Cph ph vss 12f
Cen en vss 9f
.ends drawn_wiring
