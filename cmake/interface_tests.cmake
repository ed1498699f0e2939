# ---------------------------------------------------------------------------
# interface_tests.cmake     tests of the comparator's OpenSTA side
# ---------------------------------------------------------------------------

find_program(STA_PROGRAM sta)

set(INTERFACE_CASES ${CMAKE_SOURCE_DIR}/tests/cases/wire_part)

# As with the WirePart tests, a failing case passes only on its own message, and a missing sta
# still registers every test.
function(add_interface_test name harness top spef context expect)
  add_test(NAME Interface.${name}
    COMMAND ${CMAKE_COMMAND} -DSTA=${STA_PROGRAM} -DSCRIPT=${CMAKE_SOURCE_DIR}/tcl/interface.tcl
            -DLIBRARY=${INTERFACE_CASES}/pair.lib -DHARNESS=${INTERFACE_CASES}/${harness}
            -DTOP=${top} -DSPEF=${INTERFACE_CASES}/${spef}
            -DCONTEXT=${INTERFACE_CASES}/${context}
            -DLOG=${CMAKE_BINARY_DIR}/interface_test/${name}.log ${ARGN}
            -P ${CMAKE_SOURCE_DIR}/cmake/interface.cmake)
  set_tests_properties(Interface.${name} PROPERTIES TIMEOUT 180)
  if(NOT expect STREQUAL "pass")
    set_tests_properties(Interface.${name} PROPERTIES PASS_REGULAR_EXPRESSION "${expect}")
  endif()
endfunction()

file(MAKE_DIRECTORY ${CMAKE_BINARY_DIR}/interface_test)

# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

# pair.lib's cell_rise is a scalar 100 ps at any slew and load, and the Elmore delay from core:Y
# to Y_E under loads.sdc is the 12 ps of the WirePart hand calculation, so A_W rise reaches Y_E
# rise at 112 ps. The 10 ns virtual clock and an output delay of 0 require it at 10,000 ps.
# Bounds of 1 ps either side catch a factor of 2 in the cell (212 ps) or the wire (106 and
# 124 ps), the fall table in place of the rise (92 ps), and a period read in ps.
set(RISE_TO_FAR_PORT "-DINTERFACE_PATH=A_W rise Y_E rise"
                     -DARRIVAL_MIN_PS=111.0  -DARRIVAL_MAX_PS=113.0
                     -DSLACK_MIN_PS=9887.0 -DSLACK_MAX_PS=9889.0)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

add_interface_test(HandMadePairMatchesTable  pair_harness.v pair_harness pair.spef loads.sdc
  pass ${RISE_TO_FAR_PORT})

add_interface_test(MissingSpefFails          pair_harness.v pair_harness absent.spef loads.sdc
  "interface: SPEF file .*absent.spef is missing.*interface check failed: sta ended with 1")
add_interface_test(DrivingCellContextFails   pair_harness.v pair_harness pair.spef
  driving_cell.sdc
  "set_driving_cell is not a context command.*interface check failed: sta ended with 1")
add_interface_test(ContextPortAbsentFails    pair_harness.v pair_harness pair.spef
  absent_port.sdc
  "absent_port.sdc:11: Warning.*port 'Q' not found.*interface check failed: sta ended with 1")
add_interface_test(OutputWithoutPathFails    open_output_harness.v open_output_harness
  pair.spef loads.sdc
  "interface: port Q has no path from any driven input.*interface check failed: sta ended with 1")
