# ---------------------------------------------------------------------------
# wire_part.cmake     OpenSTA's wire part of each output, no warning
# ---------------------------------------------------------------------------

# cmake -DSTA=... -DSCRIPT=tcl/wire_part.tcl -DLIBRARY=... -DHARNESS=... -DTOP=... -DSPEF=...
#       -DCONTEXT=... -DLOG=... [-DDELAY_CALCULATOR=...]
#       [-DWIRE_PORT=... -DWIRE_MIN_PS=... -DWIRE_MAX_PS=...] -P cmake/wire_part.cmake
# A missing sta, an exit other than 0, any warning or error, no done line, or a wire part of
# WIRE_PORT outside its bounds on either edge fails.

foreach(name STA SCRIPT LIBRARY HARNESS TOP SPEF CONTEXT LOG)
  if(NOT DEFINED ${name} OR "${${name}}" STREQUAL "")
    message(FATAL_ERROR "wire_part check failed: ${name} is not given")
  endif()
endforeach()

include(${CMAKE_CURRENT_LIST_DIR}/sta_script.cmake)
run_sta_script(wire_part "wire_part: done"
  LIBRARY=${LIBRARY} HARNESS=${HARNESS} TOP=${TOP} SPEF=${SPEF} CONTEXT=${CONTEXT}
  DELAY_CALCULATOR=${DELAY_CALCULATOR})

# ---------------------------------------------------------------------------
# Bounds of one port
# ---------------------------------------------------------------------------

if(DEFINED WIRE_PORT)
  foreach(edge rise fall)
    if(NOT output MATCHES "wire_part: ${WIRE_PORT} ${edge} [^\n]* wire_part ([-0-9.]+)\n")
      message(FATAL_ERROR "wire_part check failed: no ${edge} line for port ${WIRE_PORT}")
    endif()
    set(wire ${CMAKE_MATCH_1})
    if(wire LESS WIRE_MIN_PS OR wire GREATER WIRE_MAX_PS)
      message(FATAL_ERROR "wire_part check failed: port ${WIRE_PORT} ${edge} wire part ${wire} ps "
                          "lies outside ${WIRE_MIN_PS} to ${WIRE_MAX_PS} ps")
    endif()
  endforeach()
endif()
