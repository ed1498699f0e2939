# ---------------------------------------------------------------------------
# mapping_tests.cmake     yosys mapping tests of the cell library
# ---------------------------------------------------------------------------

find_program(YOSYS_PROGRAM yosys)

set(MAPPING_CASES  ${CMAKE_SOURCE_DIR}/tests/cases/mapping)
set(MAPPING_ADDER  ${MAPPING_CASES}/adder_select.v)
set(MAPPING_SCRIPT ${CMAKE_SOURCE_DIR}/tcl/map_design.tcl)

# A missing yosys still registers the tests, which then fail on it instead of vanishing.
function(add_mapping_test name expect liberty verilog top message)
  add_test(NAME Mapping.${name}
    COMMAND ${CMAKE_COMMAND} -DYOSYS=${YOSYS_PROGRAM} -DSCRIPT=${MAPPING_SCRIPT}
            -DLIBERTY=${liberty} -DVERILOG=${verilog} -DTOP=${top}
            -DWORK=${CMAKE_BINARY_DIR}/mapping_test/${name} -DEXPECT=${expect}
            -DMESSAGE=${message} -P ${CMAKE_SOURCE_DIR}/tests/unit/mapping_test.cmake)

  # yosys-abc hangs when TERM is unset or dumb and TMPDIR is long.
  set_tests_properties(Mapping.${name} PROPERTIES
    ENVIRONMENT "TMPDIR=/tmp;TERM=xterm"
    TIMEOUT     180)
endfunction()

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

add_mapping_test(CommittedLibraryMapsAdder   pass
  ${CMAKE_SOURCE_DIR}/runs/cells/degray_cells.lib ${MAPPING_ADDER}  adder_select "")
add_mapping_test(MissingLibraryFails         fail
  ${MAPPING_CASES}/absent.lib                     ${MAPPING_ADDER}  adder_select
  "map_design: -liberty file .*absent.lib is missing")
add_mapping_test(TruncatedLibertyFails       fail
  ${MAPPING_CASES}/truncated_cell.lib             ${MAPPING_ADDER}  adder_select
  "Syntax error in liberty file")
add_mapping_test(InverterOnlyLibraryFails    fail
  ${MAPPING_CASES}/inverter_only.lib              ${MAPPING_ADDER}  adder_select
  "cell classes cannot be used.*ABC script did not complete successfully")
add_mapping_test(RegisterStaysUnmapped       fail
  ${CMAKE_SOURCE_DIR}/runs/cells/degray_cells.lib ${MAPPING_CASES}/registered_adder.v
  registered_adder "map_design: registered_adder keeps 3 unmapped instances")
