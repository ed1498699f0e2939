# ---------------------------------------------------------------------------
# measure_digest_test.cmake     a source digest follows each of its sources
# ---------------------------------------------------------------------------

# Copies the sources to SCRATCH, then changes one file at a time and asks
# cmake/measure_digest.cmake again; each change must give a new digest. A missing source must
# stop the script. NAME is the macro (default DEGRAY_MEASURE_DIGEST).

if(NOT NAME)
  set(NAME DEGRAY_MEASURE_DIGEST)
endif()

string(REPLACE "," ";" names "${SOURCES}")
file(REMOVE_RECURSE "${SCRATCH}")

foreach(name IN LISTS names)
  configure_file("${SOURCE_DIR}/${name}" "${SCRATCH}/tree/${name}" COPYONLY)
endforeach()
configure_file("${SOURCE_DIR}/cmake/measure_digest.cmake" "${SCRATCH}/tree/cmake/measure_digest.cmake"
               COPYONLY)

function(digest_of out)
  set(header "${SCRATCH}/header.h")
  execute_process(
    COMMAND ${CMAKE_COMMAND} -DSOURCE_DIR=${SCRATCH}/tree -DSOURCES=${SOURCES} -DOUTPUT=${header}
            -DNAME=${NAME} -P ${SCRATCH}/tree/cmake/measure_digest.cmake
    RESULT_VARIABLE status)
  if(NOT status EQUAL 0)
    set(${out} "failed" PARENT_SCOPE)
    return()
  endif()
  file(STRINGS "${header}" line REGEX "${NAME}")
  set(${out} "${line}" PARENT_SCOPE)
endfunction()

# Each source in turn
digest_of(reference)
if(reference STREQUAL "failed" OR reference STREQUAL "")
  message(FATAL_ERROR "no digest from the unchanged sources")
endif()
foreach(name IN LISTS names)
  file(READ "${SCRATCH}/tree/${name}" text)
  file(APPEND "${SCRATCH}/tree/${name}" "\n")
  digest_of(changed)
  file(WRITE "${SCRATCH}/tree/${name}" "${text}")
  if(changed STREQUAL reference OR changed STREQUAL "failed")
    message(FATAL_ERROR "changing ${name} leaves the digest as it was")
  endif()
endforeach()

# Restored sources give the first digest again
digest_of(again)
if(NOT again STREQUAL reference)
  message(FATAL_ERROR "restored sources give another digest")
endif()

# A missing source fails
list(GET names 0 first)
file(REMOVE "${SCRATCH}/tree/${first}")
digest_of(missing)
if(NOT missing STREQUAL "failed")
  message(FATAL_ERROR "a missing ${first} did not stop the digest")
endif()
message(STATUS "digest follows ${SOURCES}")
