* Return ratio from two injections at one break point
*   tv: -v(return side)/v(forward side) with the series source driven
*   ix: current through the series source, forward to return, with the shunt source driven at 1
.control
define tian(tv, ix) (tv*ix/(1 - ix) - 1)/(tv + ix/(1 - ix) + 2)
.endc
