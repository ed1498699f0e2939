# ---------------------------------------------------------------------------
# sta_script.cmake     one OpenSTA script run, with no warning
# ---------------------------------------------------------------------------

# run_sta_script(CHECK LAST NAME=VALUE...) runs SCRIPT with sta from STA, the pairs in its
# environment, and writes its output to LOG. A missing sta, an exit other than 0, any warning or
# error, or no line LAST fails, each with a message that begins "CHECK check failed". It is a
# macro, so the caller reads the script's output in the variable output.
macro(run_sta_script check last)
  if(NOT EXISTS "${STA}")
    message(FATAL_ERROR "${check} check failed: sta is not found")
  endif()

  execute_process(
    COMMAND ${CMAKE_COMMAND} -E env ${ARGN} "${STA}" -no_init -exit "${SCRIPT}"
    RESULT_VARIABLE status
    OUTPUT_VARIABLE output
    ERROR_VARIABLE  errors
    TIMEOUT         120)
  file(WRITE "${LOG}" "${output}${errors}")
  message("${output}${errors}")

  if(NOT status STREQUAL "0")
    message(FATAL_ERROR "${check} check failed: sta ended with ${status}")
  endif()
  if("${output}${errors}" MATCHES "(Warning|Error)[^\n]*")
    message(FATAL_ERROR "${check} check failed: OpenSTA warned: ${CMAKE_MATCH_0}")
  endif()
  if(NOT output MATCHES "(^|\n)${last}\n")
    message(FATAL_ERROR "${check} check failed: no line '${last}'")
  endif()
endmacro()
