// ---------------------------------------------------------------------------
// liberty.h : Liberty writer and reader
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "config.h"
#include "tables.h"

namespace jutick::character {

// SIZE of MACRO in a LEF file, as an area in um2
double lef_area(const std::string& lef, const std::string& macro);

struct LibraryCell {
    CellSpec spec;
    double area = 0;
    std::optional<CellResult> result;       // none for a physical cell
};

std::string write_liberty(const CharConfig& config, const Corner& corner, const std::vector<LibraryCell>& cells,
                          const std::string& generated_by);

// ---- reader --------------------------------------------------------------------

struct LibGroup {
    std::string type;
    std::vector<std::string> args;
    std::vector<std::pair<std::string, std::string>> attributes;              // name : value;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;    // name (args);
    std::vector<LibGroup> groups;

    const std::string* attribute(const std::string& name) const;
    const std::vector<std::string>* complex_attribute(const std::string& name) const;
    std::vector<const LibGroup*> children(const std::string& type) const;
    const LibGroup* child(const std::string& type, const std::string& arg) const;   // throws where missing
};

LibGroup parse_liberty(const std::string& text, const std::string& where);
LibGroup read_liberty(const std::string& path);

// "0.1, 0.2" as numbers
std::vector<double> parse_list(const std::string& text, const std::string& where);

// a table group's index_1, index_2 and values
struct LibTable {
    std::vector<double> index_1, index_2;
    Table values;
};
LibTable read_table(const LibGroup& group, const std::string& where);

// bilinear inside the grid; outside it is an error
double interpolate(const LibTable& table, double x, double y, const std::string& where);

}  // namespace jutick::character
