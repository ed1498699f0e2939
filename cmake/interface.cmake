# ---------------------------------------------------------------------------
# interface.cmake     OpenSTA's interface lines, no warning
# ---------------------------------------------------------------------------

# cmake -DSTA=... -DSCRIPT=tcl/interface.tcl -DLIBRARY=... -DHARNESS=... -DTOP=... -DSPEF=...
#       -DCONTEXT=... -DLOG=... [-DDELAY_CALCULATOR=...]
#       [-DINTERFACE_PATH="INPUT IN_EDGE OUTPUT OUT_EDGE" -DARRIVAL_MIN_PS=... -DARRIVAL_MAX_PS=...
#        -DSLACK_MIN_PS=... -DSLACK_MAX_PS=...] -P cmake/interface.cmake
# A missing sta, an exit other than 0, any warning or error, no done line, or a port arrival or
# slack of INTERFACE_PATH outside its bounds fails.

foreach(name STA SCRIPT LIBRARY HARNESS TOP SPEF CONTEXT LOG)
  if(NOT DEFINED ${name} OR "${${name}}" STREQUAL "")
    message(FATAL_ERROR "interface check failed: ${name} is not given")
  endif()
endforeach()

include(${CMAKE_CURRENT_LIST_DIR}/sta_script.cmake)
run_sta_script(interface "interface: done"
  LIBRARY=${LIBRARY} HARNESS=${HARNESS} TOP=${TOP} SPEF=${SPEF} CONTEXT=${CONTEXT}
  DELAY_CALCULATOR=${DELAY_CALCULATOR})

# ---------------------------------------------------------------------------
# Bounds of one path
# ---------------------------------------------------------------------------

if(DEFINED INTERFACE_PATH)
  if(NOT output MATCHES "interface: ${INTERFACE_PATH} [^\n]* port_arrival ([-0-9.]+) slack ([-0-9.]+)\n")
    message(FATAL_ERROR "interface check failed: no line for ${INTERFACE_PATH}")
  endif()
  set(arrival ${CMAKE_MATCH_1})
  set(slack   ${CMAKE_MATCH_2})
  if(arrival LESS ARRIVAL_MIN_PS OR arrival GREATER ARRIVAL_MAX_PS)
    message(FATAL_ERROR "interface check failed: ${INTERFACE_PATH} port arrival ${arrival} ps "
                        "lies outside ${ARRIVAL_MIN_PS} to ${ARRIVAL_MAX_PS} ps")
  endif()
  if(slack LESS SLACK_MIN_PS OR slack GREATER SLACK_MAX_PS)
    message(FATAL_ERROR "interface check failed: ${INTERFACE_PATH} slack ${slack} ps "
                        "lies outside ${SLACK_MIN_PS} to ${SLACK_MAX_PS} ps")
  endif()
endif()
