# Two of the kit's rules, measured on our own: latch-up tie reach (LU.b) and
# the spacing beside wide metal. Run by layout/rules.tcl.

source($input)
report("Coltrac rule check", $report)
deep
verbose(false)

activ = input(1, 0)
gatpoly = input(5, 0)
psd = input(14, 0)
nwell = input(31, 0)

# LU.B
# N+ areas outside a well, and p+ substrate ties outside a well. The tie area is
# grown in 1 um octagonal steps, close to a true 20 um radius.
nplus = activ.not(psd).not(nwell)
ties = activ.and(psd).not(nwell).not(gatpoly)
reach = ties
20.times { reach = reach.sized(1.um, octagon_limit) }
nplus.not(reach).output("LU.b", "N+ area outside a well more than 20 um from a substrate tie")

# WIDE-LINE SPACING
# Each entry: layer, datatype, name, wider than, space, run above (um).
[
  [8, 0, "Metal1", 0.3, 0.22, 1.0],
  [10, 0, "Metal2", 0.39, 0.24, 1.0],
  [30, 0, "Metal3", 0.39, 0.24, 1.0],
  [50, 0, "Metal4", 0.39, 0.24, 1.0],
  [67, 0, "Metal5", 0.39, 0.24, 1.0],
  [8, 0, "Metal1", 10.0, 0.6, 10.0],
  [10, 0, "Metal2", 10.0, 0.6, 10.0],
  [30, 0, "Metal3", 10.0, 0.6, 10.0],
  [50, 0, "Metal4", 10.0, 0.6, 10.0],
  [67, 0, "Metal5", 10.0, 0.6, 10.0],
  [134, 0, "TopMetal2", 5.0, 5.0, 50.0]
].each do |layer, datatype, name, width, space, run|
  metal = input(layer, datatype)
  wide = metal.sized(-(width / 2.0).um).sized((width / 2.0).um)
  # Two wide shapes are checked with space, since sep between a layer and a
  # part of itself skips them.
  run_limit = projection_limits((run + 0.001).um, nil)
  narrow = metal.not(wide)
  (wide.space(space.um, run_limit) + wide.sep(narrow, space.um, run_limit)).output(
    "wide_space", "#{name} wider than #{width} um: #{space} um over a run above #{run} um")
end
