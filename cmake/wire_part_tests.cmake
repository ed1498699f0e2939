# ---------------------------------------------------------------------------
# wire_part_tests.cmake     tests of OpenSTA's wire part script
# ---------------------------------------------------------------------------

find_program(STA_PROGRAM sta)

set(WIRE_PART_CASES ${CMAKE_SOURCE_DIR}/tests/cases/wire_part)

# As with the ReadSpef tests, a failing case passes only on its own message, and a missing sta
# still registers every test.
function(add_wire_part_test name harness top spef context expect)
  add_test(NAME WirePart.${name}
    COMMAND ${CMAKE_COMMAND} -DSTA=${STA_PROGRAM} -DSCRIPT=${CMAKE_SOURCE_DIR}/tcl/wire_part.tcl
            -DLIBRARY=${WIRE_PART_CASES}/pair.lib -DHARNESS=${WIRE_PART_CASES}/${harness}
            -DTOP=${top} -DSPEF=${WIRE_PART_CASES}/${spef}
            -DCONTEXT=${WIRE_PART_CASES}/${context}
            -DLOG=${CMAKE_BINARY_DIR}/wire_part_test/${name}.log ${ARGN}
            -P ${CMAKE_SOURCE_DIR}/cmake/wire_part.cmake)
  set_tests_properties(WirePart.${name} PROPERTIES TIMEOUT 180)
  if(NOT expect STREQUAL "pass")
    set_tests_properties(WirePart.${name} PROPERTIES PASS_REGULAR_EXPRESSION "${expect}")
  endif()
endfunction()

file(MAKE_DIRECTORY ${CMAKE_BINARY_DIR}/wire_part_test)

# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

# In pair.spef core:Y reaches Y_E through 400 ohm to Y:1 (5 fF) and 600 ohm to Y_E (2 fF),
# and loads.sdc adds 8 fF on Y_E. The branch to Y_W leaves at core:Y and adds nothing.
# Elmore delay to Y_E:
#   400 ohm x (5 + 2 + 8) fF  =  6 ps
#   600 ohm x (2 + 8) fF      =  6 ps
#   total                     = 12 ps
# The cell's 500 ps edges make the wire delay the Elmore delay itself. The bounds of 1 ps
# either side catch a factor of 2, a step response's 0.69 RC (8.3 ps), and a load left out.
set(ELMORE_BOUNDS -DWIRE_PORT=Y_E -DWIRE_MIN_PS=11.0 -DWIRE_MAX_PS=13.0)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

add_wire_part_test(HandMadePairMatchesElmore  pair_harness.v pair_harness pair.spef loads.sdc
  pass ${ELMORE_BOUNDS})

# OpenSTA's prima falls back to dmp_ceff_elmore on a cell without CCS output waveforms, so this
# test covers the DELAY_CALCULATOR route and not prima's own solve.
add_wire_part_test(PrimaOnTablesMatchesElmore pair_harness.v pair_harness pair.spef loads.sdc
  pass ${ELMORE_BOUNDS} -DDELAY_CALCULATOR=prima)

add_wire_part_test(DrivingCellContextFails    pair_harness.v pair_harness pair.spef
  driving_cell.sdc
  "set_driving_cell is not a context command.*wire_part check failed: sta ended with 1")
add_wire_part_test(MissingSpefFails           pair_harness.v pair_harness absent.spef loads.sdc
  "wire_part: SPEF file .*absent.spef is missing.*wire_part check failed: sta ended with 1")
add_wire_part_test(OutputWithoutPathFails     open_output_harness.v open_output_harness
  pair.spef loads.sdc
  "wire_part: port Q rise has no path.*wire_part check failed: sta ended with 1")
