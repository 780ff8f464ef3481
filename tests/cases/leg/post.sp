leg post case, one kit PMOS and one kit NMOS on electrode EA
* ----------------------------------------------------------------------------
* post.sp    run deck of the synthetic post script runs
* ----------------------------------------------------------------------------

.param vcc     = 12.0
.param t_init  = 5u
.param t_cat   = 10u
.param t_ano   = 70u
.param t_dis   = 130u
.param t_edge  = 0.5n
.param t_order = 200n

xpa ea  gpa vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4
xna ea  gna snk 0   sg13_hv_nmos w=20u l=0.45u ng=4
vrs ea  ers 0
rs  ers eb  2.78k

.end
