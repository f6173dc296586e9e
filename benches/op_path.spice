* ==========================================================================
* op_path.spice
* Mission-mode operating point on a checked path
* ==========================================================================

* Dynamic gmin stepping drops the nodesets after its first step, and some
* runs then end on a false solution, with OUT far from IN or VDDA drawing
* tens of uA or more. Source stepping alone is taken when the default path
* gives one, and the deck's own analyses then follow the same path. The
* deck must name its supply VDDA and include this file ahead of its own
* control section.
.control
op
let false_op = (abs(i(vdda)) gt 20u) + (abs(v(out) - v(in)) gt 0.1)
if false_op > 0
  echo "note: false operating point on the default path, source stepping"
  option noopiter gminsteps=0
  op
  let false_op = (abs(i(vdda)) gt 20u) + (abs(v(out) - v(in)) gt 0.1)
  if false_op > 0
    echo "error: false operating point on both paths"
    quit 1
  end
end

* later vectors of the deck go to the constants plot again
setplot const
.endc
