// ---------------------------------------------------------------------------
// listing.h : plain shape listing of a cell, read back by KLayout
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "types.h"

namespace jutick {

std::string class_name(CellClass cls);

// JSON: cell, class, width_nm, height_nm, ports, shapes and labels
void write_listing(const std::string& path, const CellLayout& cell);

}  // namespace jutick
