* ------------------------------------------------------------------------------
* board.spice  lumped feed coil, output filter and load value
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- values
* Coil losses are series resistors for Q 15 at the carrier. The filter
* capacitor leaves an inductive excess reactance of xexcess at the carrier.
.param fcarrier = 1.4e9
.param omega    = {6.283185307*fcarrier}
.param qcoil    = 15
.param lfeed    = 2.4n
.param rfeed    = {omega*lfeed/qcoil}
.param lout     = 11.37n
.param rout     = {omega*lout/qcoil}
.param xexcess  = 20
.param cout     = {1/(omega*(omega*lout - xexcess))}
.param rload    = 20

* ---------------------------------------------------------------- network
* The 20 ohm load is not part of this model: every bench places rload from
* out to its ground.
.subckt board vpa sw out
Lfeed  vpa    feed   {lfeed}
Rfeed  feed   sw     {rfeed}
Cout   sw     filter {cout}
Lout   filter loss   {lout}
Rout   loss   out    {rout}
.ends board
