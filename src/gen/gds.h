// ---------------------------------------------------------------------------
// gds.h : GDSII stream writer
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "types.h"

namespace jutick {

class Rules;

// One library holding one top cell. Records are written in a fixed order
// with a fixed timestamp, so the same layout gives the same bytes. Shapes
// are BOUNDARY records and labels TEXT records, on the layer and datatype
// that the rule file gives; database unit 1 nm, user unit 1 um.
void write_gds(const std::string& path, const CellLayout& cell, const Rules& rules);

}  // namespace jutick
