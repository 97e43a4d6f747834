// ---------------------------------------------------------------------------
// files.h : whole-file writes that leave no half file
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace jutick {

// Writes `bytes` to PATH.part and renames it into place; on any error the
// part is removed, an earlier PATH stays as it was, and the error names PATH.
void write_file(const std::string& path, const std::string& bytes);

}  // namespace jutick
