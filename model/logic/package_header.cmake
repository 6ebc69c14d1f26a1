# =============================================================================
# package_header.cmake    C++ constants from the logic's package
# =============================================================================
# cmake -DPACKAGE=bobriq_pkg.sv -DHEADER=bobriq_constants.hpp -P package_header.cmake

if(NOT PACKAGE OR NOT HEADER)
  message(FATAL_ERROR "package_header.cmake needs PACKAGE and HEADER")
endif()
if(NOT EXISTS ${PACKAGE})
  message(FATAL_ERROR "missing ${PACKAGE}")
endif()

# CMake lists split on semicolons and group on brackets, so both are masked
# before the text is cut into lines.
file(READ ${PACKAGE} text)
string(REPLACE ";" "@semicolon@" text "${text}")
string(REPLACE "[" "@open@" text "${text}")
string(REPLACE "]" "@close@" text "${text}")
string(REPLACE "\n" ";" lines "${text}")

# ---- one constant a localparam line ------------------------------------------
set(name_pattern "[A-Z][A-Z0-9_]*")
set(value_pattern "[A-Z0-9_ ()*/+-]+")
set(constants "")
set(count 0)
foreach(line IN LISTS lines)
  if(NOT line MATCHES "^[ \t]*localparam")
    continue()
  endif()
  if(NOT line MATCHES "^[ \t]*localparam[ \t]+int[ \t]+(${name_pattern})[ \t]*=[ \t]*(${value_pattern})@semicolon@[ \t]*(//.*)?$")
    string(REPLACE "@semicolon@" ";" shown "${line}")
    message(FATAL_ERROR "${PACKAGE}: this localparam is not a plain integer expression:\n${shown}")
  endif()
  string(STRIP "${CMAKE_MATCH_2}" value)
  string(APPEND constants "constexpr int ${CMAKE_MATCH_1} = ${value}@semicolon@\n")
  math(EXPR count "${count} + 1")
endforeach()
if(count EQUAL 0)
  message(FATAL_ERROR "${PACKAGE}: no localparam found")
endif()
string(REPLACE "@semicolon@" ";" constants "${constants}")

# ---- header ------------------------------------------------------------------
get_filename_component(source ${PACKAGE} NAME)
set(header_text "// Generated from rtl/${source} by model/logic/package_header.cmake. Do not edit.\n\n#pragma once\n\nnamespace bobriq::package {\n\n${constants}\n}  // namespace bobriq::package\n")

# An unchanged header keeps its time stamp, so nothing rebuilds needlessly.
if(EXISTS ${HEADER})
  file(READ ${HEADER} old_text)
  if(old_text STREQUAL header_text)
    return()
  endif()
endif()
file(WRITE ${HEADER} "${header_text}")
