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

include(${CMAKE_CURRENT_LIST_DIR}/sta_script.cmake)
run_sta_script(read_spef "read_spef: passed"
  STUB=${STUB} HARNESS=${HARNESS} TOP=${TOP} SPEF=${SPEF})
