# ---------------------------------------------------------------------------
# read_spef.cmake     OpenSTA reads a SPEF with no warning
# ---------------------------------------------------------------------------

# cmake -DSTA=... -DSCRIPT=tcl/read_spef.tcl -DSTUB=... -DHARNESS=... -DTOP=... -DSPEF=...
#       -DLOG=... -P cmake/read_spef.cmake
# A missing sta, an exit other than 0, any warning or error, or no passed line fails.

foreach(name STA SCRIPT STUB HARNESS TOP SPEF LOG)
  if(NOT DEFINED ${name} OR "${${name}}" STREQUAL "")
    message(FATAL_ERROR "read_spef check failed: ${name} is not given")
  endif()
endforeach()
if(NOT EXISTS "${STA}")
  message(FATAL_ERROR "read_spef check failed: sta is not found")
endif()

execute_process(
  COMMAND ${CMAKE_COMMAND} -E env STUB=${STUB} HARNESS=${HARNESS} TOP=${TOP} SPEF=${SPEF}
          "${STA}" -no_init -exit "${SCRIPT}"
  RESULT_VARIABLE status
  OUTPUT_VARIABLE output
  ERROR_VARIABLE  errors
  TIMEOUT         120)
file(WRITE "${LOG}" "${output}${errors}")
message("${output}${errors}")

if(NOT status STREQUAL "0")
  message(FATAL_ERROR "read_spef check failed: sta ended with ${status}")
endif()
if("${output}${errors}" MATCHES "(Warning|Error)[^\n]*")
  message(FATAL_ERROR "read_spef check failed: OpenSTA warned: ${CMAKE_MATCH_0}")
endif()
if(NOT output MATCHES "(^|\n)read_spef: passed\n")
  message(FATAL_ERROR "read_spef check failed: no passed line")
endif()
