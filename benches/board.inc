* ---------------------------------------------------------------------------
* board.inc   Board supplies, trim code, macro and package
* ---------------------------------------------------------------------------
* The including deck sets code, powers pin_vdd, pin_vdd33 and pin_pa,
* drives en and the carrier pins, and loads pin_da and pin_db.

.include "../spice/package.spice"

* Trim code, static 1.8 V logic
vtrim0   trim0  0  {vdd*(floor(code)-2*floor(code/2))}
vtrim1   trim1  0  {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2   trim2  0  {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3   trim3  0  {vdd*(floor(code/8)-2*floor(code/16))}

* Macro and package
xdut     rfa rfb en trim0 trim1 trim2 trim3 da db vdd vdd33 vss   demphi
xpkg     da db rfa rfb vdd vdd33 vss
+        pin_da pin_db pin_rfa pin_rfb pin_vdd pin_vdd33           package
