// ---------------------------------------------------------------------------
// error.h     error messages of the wires part
// ---------------------------------------------------------------------------

#pragma once

#include "liberty/error.h"

namespace degray::wires {

using liberty::fail;
using liberty::failAt;

}  // namespace degray::wires
