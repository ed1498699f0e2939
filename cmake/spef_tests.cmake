# ---------------------------------------------------------------------------
# spef_tests.cmake     tests of the OpenSTA SPEF reading check
# ---------------------------------------------------------------------------

find_program(STA_PROGRAM sta)

set(SPEF_CASES ${CMAKE_SOURCE_DIR}/tests/cases/spef)

# A failing case passes only on its own message, so that a crash or a missing sta is never
# taken for the failure the test expects. A missing sta still registers every test.
function(add_spef_test name spef expect)
  add_test(NAME ReadSpef.${name}
    COMMAND ${CMAKE_COMMAND} -DSTA=${STA_PROGRAM} -DSCRIPT=${CMAKE_SOURCE_DIR}/tcl/read_spef.tcl
            -DSTUB=${SPEF_CASES}/pair_stub.lib -DHARNESS=${SPEF_CASES}/pair_harness.v
            -DTOP=pair_harness -DSPEF=${spef}
            -DLOG=${CMAKE_BINARY_DIR}/read_spef_test/${name}.log
            -P ${CMAKE_SOURCE_DIR}/cmake/read_spef.cmake)
  set_tests_properties(ReadSpef.${name} PROPERTIES TIMEOUT 180)
  if(NOT expect STREQUAL "pass")
    set_tests_properties(ReadSpef.${name} PROPERTIES PASS_REGULAR_EXPRESSION "${expect}")
  endif()
endfunction()

file(MAKE_DIRECTORY ${CMAKE_BINARY_DIR}/read_spef_test)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

add_spef_test(HandMadePairPasses   ${CMAKE_SOURCE_DIR}/tests/cases/readback/pair.spef pass)
add_spef_test(TotalNearPasses      ${SPEF_CASES}/total_near.spef    pass)
add_spef_test(TotalPastFails       ${SPEF_CASES}/total_past.spef
  "read_spef: net A .* mismatch.*read_spef check failed: sta ended with 1")
add_spef_test(WrongTotalFails      ${SPEF_CASES}/wrong_total.spef
  "read_spef: net A .* mismatch.*read_spef check failed: sta ended with 1")
add_spef_test(BadNodeNameFails     ${SPEF_CASES}/bad_node.spef
  "Warning 1654.*read_spef check failed")
add_spef_test(UnknownPinWarnsFails ${SPEF_CASES}/unknown_pin.spef
  "read_spef check failed: OpenSTA warned: Warning 1647")
add_spef_test(MissingSpefFails     ${SPEF_CASES}/absent.spef
  "read_spef: SPEF file .*absent.spef is missing.*read_spef check failed")
