# ---------------------------------------------------------------------------
# mapping_test.cmake     one run of tcl/map_design.tcl and its expected end
# ---------------------------------------------------------------------------

# EXPECT is pass or fail. A failure counts only with exit code 1 and MESSAGE in the output, so
# that a crash, a timeout or a missing yosys is never taken for the failure the test expects.

if(NOT YOSYS OR NOT EXISTS "${YOSYS}")
  message(FATAL_ERROR "yosys is not found, the mapping test cannot run")
endif()
if(NOT EXPECT MATCHES "^(pass|fail)$")
  message(FATAL_ERROR "EXPECT is ${EXPECT}, not pass or fail")
endif()

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

file(REMOVE_RECURSE "${WORK}")
file(MAKE_DIRECTORY "${WORK}")
execute_process(
  COMMAND "${YOSYS}" -q -l "${WORK}/yosys.log" -c "${SCRIPT}" --
          -liberty "${LIBERTY}" -verilog "${VERILOG}" -top "${TOP}"
          -netlist "${WORK}/${TOP}.v" -report "${WORK}/${TOP}.txt"
  RESULT_VARIABLE status
  OUTPUT_VARIABLE output
  ERROR_VARIABLE  errors
  TIMEOUT         120)
message("${output}${errors}")

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

if(EXPECT STREQUAL "pass")
  if(NOT status STREQUAL "0")
    message(FATAL_ERROR "map_design.tcl ended with ${status}, expected 0")
  endif()
  if(NOT output MATCHES "(^|\n)mapped [^ \n]+ [1-9][0-9]*\n" OR NOT output MATCHES "(^|\n)unmapped 0\n")
    message(FATAL_ERROR "no mapped line, or an unmapped count other than 0")
  endif()
  if(NOT EXISTS "${WORK}/${TOP}.v")
    message(FATAL_ERROR "the mapped netlist ${WORK}/${TOP}.v is missing")
  endif()
else()
  if(NOT status STREQUAL "1")
    message(FATAL_ERROR "map_design.tcl ended with ${status}, expected 1")
  endif()
  if(NOT "${output}${errors}" MATCHES "${MESSAGE}")
    message(FATAL_ERROR "the output lacks the message '${MESSAGE}'")
  endif()
endif()
