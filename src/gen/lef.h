// ---------------------------------------------------------------------------
// lef.h : LEF abstracts of the cells and of the site
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "types.h"

namespace jutick {

class Rules;

// One MACRO: CLASS CORE, CORE WELLTAP or CORE SPACER, SIZE from the cell,
// SITE from the rule file, SYMMETRY X Y, a PIN for every port with the
// port net's Metal1 shapes, and an OBS for all other Metal1.
void write_lef(const std::string& path, const CellLayout& cell, const Rules& rules);

// The SITE of the rule file: CLASS CORE, its symmetry and size.
void write_site_lef(const std::string& path, const Rules& rules);

}  // namespace jutick
