// ---------------------------------------------------------------------------
// listing.h : plain shape listing of a cell, read back by KLayout
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "types.h"

namespace jutick {

std::string class_name(CellClass cls);

// JSON: cell, class, width_nm, height_nm, ports, shapes and labels
void write_listing(const std::string& path, const CellLayout& cell);

// The listing that write_listing wrote. Throws naming `path` where the file
// is missing or not JSON, where a field is missing or of the wrong type,
// where a rectangle is not four integers or is empty or inverted, and where
// a shape's layer is not in `layers` (the rule file's).
CellLayout read_listing(const std::string& path, const std::vector<std::string>& layers);

}  // namespace jutick
