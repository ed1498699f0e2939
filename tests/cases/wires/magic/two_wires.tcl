# ---------------------------------------------------------------------------
# two_wires.tcl     two parallel labelled wires extracted by Magic
# ---------------------------------------------------------------------------

# The geometry comes in um from DEGRAY_WIRE_LAYER, DEGRAY_WIRE_LENGTH, DEGRAY_WIRE_WIDTH and
# DEGRAY_WIRE_SPACING. Wire a lies at the bottom and wire b above it.
# Any Tcl error ends Magic with status 1, since Magic would otherwise wait at its console.
if {[catch {
  set layer   $env(DEGRAY_WIRE_LAYER)
  set length  $env(DEGRAY_WIRE_LENGTH)
  set width   $env(DEGRAY_WIRE_WIDTH)
  set spacing $env(DEGRAY_WIRE_SPACING)

  set b_bottom [format %.4f [expr {$width + $spacing}]]
  set b_top    [format %.4f [expr {2 * $width + $spacing}]]

  # Cell
  drc off
  load two_wires -silent

  # Wires and labels
  box 0um 0um ${length}um ${width}um
  paint $layer
  label a c $layer

  box 0um ${b_bottom}um ${length}um ${b_top}um
  paint $layer
  label b c $layer

  save two_wires

  # Extraction
  extract style ngspice()
  extract all
  ext2spice cthresh 0
  ext2spice

  # Magic only warns about an unknown layer and then has nothing to extract.
  if {![file exists two_wires.spice]} {
    error "no two_wires.spice was written"
  }
} message]} {
  puts stderr "two_wires.tcl: $message"
  exit 1
}
quit -noprompt
