// ---------------------------------------------------------------------------
// lef.cpp : LEF abstracts of the cells and of the site
// ---------------------------------------------------------------------------
#include "lef.h"

#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

#include "files.h"
#include "rules.h"

namespace jutick {

namespace {

constexpr const char* kPinLayer = "Metal1";
constexpr const char* kStrapLayer = "Metal2";

// UNITS is left out. Both files are read after the kit's technology LEF,
// which sets the database units, and the kit's own standard-cell LEF
// carries none either.
const char* const kPreamble =
    "# written by jutick-gen from rules/jutick.toml; rebuilt by make, copied by make views\n"
    "VERSION 5.8 ;\n"
    "BUSBITCHARS \"[]\" ;\n"
    "DIVIDERCHAR \"/\" ;\n"
    "\n";

// nm to um text with integer arithmetic: 1155 -> 1.155, -150 -> -0.15
std::string microns(Coord value) {
    std::string sign = value < 0 ? "-" : "";
    Coord magnitude = value < 0 ? -value : value;
    std::string text = sign + std::to_string(magnitude / 1000);
    Coord fraction = magnitude % 1000;
    if (fraction == 0) return text;

    std::string digits = std::to_string(fraction);
    digits.insert(0, 3 - digits.size(), '0');
    while (digits.back() == '0') digits.pop_back();
    return text + "." + digits;
}

std::string rect_line(const Rect& rect) {
    return "RECT " + microns(rect.x0) + " " + microns(rect.y0) + " " + microns(rect.x1) + " " +
           microns(rect.y1) + " ;";
}

std::string class_name(CellClass cls) {
    switch (cls) {
        case CellClass::Core:    return "CORE";
        case CellClass::WellTap: return "CORE WELLTAP";
        case CellClass::Spacer:  return "CORE SPACER";
    }
    throw std::runtime_error("unknown cell class");
}

void check_rect(const CellLayout& cell, const Shape& shape, std::size_t index, Coord grid) {
    const Rect& rect = shape.rect;
    std::string what = cell.name + ": shape " + std::to_string(index) + " (" + shape.layer + ")";
    if (rect.x0 >= rect.x1 || rect.y0 >= rect.y1)
        throw std::runtime_error(what + " is degenerate");
    for (Coord value : {rect.x0, rect.y0, rect.x1, rect.y1})
        if (value % grid != 0)
            throw std::runtime_error(what + " has coordinate " + std::to_string(value) +
                                     " nm, off the " + std::to_string(grid) + " nm grid");
}

}  // namespace

void write_lef(const std::string& path, const CellLayout& cell, const Rules& rules) {
    if (cell.name.empty()) throw std::runtime_error(path + ": cell has no name");
    Coord grid = rules.nm("units.grid_um");
    if (cell.width <= 0 || cell.height <= 0 || cell.width % grid != 0 || cell.height % grid != 0)
        throw std::runtime_error(cell.name + ": size " + std::to_string(cell.width) + " x " +
                                 std::to_string(cell.height) + " nm is empty or off the grid");

    // ---- ports -------------------------------------------------------------
    const std::set<std::string> directions = {"INPUT", "OUTPUT", "INOUT"};
    const std::set<std::string> uses = {"SIGNAL", "POWER", "GROUND"};
    std::set<std::string> port_names;
    for (const Port& port : cell.ports) {
        if (!port_names.insert(port.name).second)
            throw std::runtime_error(cell.name + ": port " + port.name + " is listed twice");
        if (!directions.count(port.direction))
            throw std::runtime_error(cell.name + ": port " + port.name + " has direction \"" +
                                     port.direction + "\"");
        if (!uses.count(port.use))
            throw std::runtime_error(cell.name + ": port " + port.name + " has use \"" + port.use + "\"");
    }

    for (std::size_t index = 0; index < cell.shapes.size(); ++index)
        if (cell.shapes[index].layer == kPinLayer) check_rect(cell, cell.shapes[index], index, grid);

    std::ostringstream out;
    out << kPreamble;

    // ---- macro header ------------------------------------------------------
    out << "MACRO " << cell.name << "\n"
        << "  CLASS " << class_name(cell.cls) << " ;\n"
        << "  ORIGIN 0 0 ;\n"
        << "  FOREIGN " << cell.name << " 0 0 ;\n"
        << "  SIZE " << microns(cell.width) << " BY " << microns(cell.height) << " ;\n"
        << "  SYMMETRY X Y ;\n"
        << "  SITE " << rules.text("site.name") << " ;\n";

    // ---- pins --------------------------------------------------------------
    for (const Port& port : cell.ports) {
        out << "  PIN " << port.name << "\n"
            << "    DIRECTION " << port.direction << " ;\n"
            << "    USE " << port.use << " ;\n";
        if (port.use != "SIGNAL") out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n"
            << "      LAYER " << kPinLayer << " ;\n";

        int count = 0;
        for (const Shape& shape : cell.shapes) {
            if (shape.layer != kPinLayer || shape.net != port.name) continue;
            out << "        " << rect_line(shape.rect) << "\n";
            ++count;
        }
        if (count == 0)
            throw std::runtime_error(cell.name + ": port " + port.name + " has no " + kPinLayer + " shape");

        out << "    END\n"
            << "  END " << port.name << "\n";
    }

    // ---- obstruction -------------------------------------------------------
    // every Metal1 shape of no port, and every Metal2 strap
    std::ostringstream blocked, straps;
    for (const Shape& shape : cell.shapes) {
        if (shape.layer == kPinLayer && !port_names.count(shape.net))
            blocked << "      " << rect_line(shape.rect) << "\n";
        if (shape.layer == kStrapLayer) {
            check_rect(cell, shape, &shape - cell.shapes.data(), grid);
            straps << "      " << rect_line(shape.rect) << "\n";
        }
    }
    if (!blocked.str().empty() || !straps.str().empty()) {
        out << "  OBS\n";
        if (!blocked.str().empty())
            out << "    LAYER " << kPinLayer << " ;\n" << blocked.str();
        if (!straps.str().empty())
            out << "    LAYER " << kStrapLayer << " ;\n" << straps.str();
        out << "  END\n";
    }

    out << "END " << cell.name << "\n"
        << "\n"
        << "END LIBRARY\n";

    write_file(path, out.str());
}

void write_site_lef(const std::string& path, const Rules& rules) {
    std::string name = rules.text("site.name");
    std::string symmetry = rules.text("site.symmetry");
    Coord width = rules.nm("site.width");
    Coord height = rules.nm("site.height");
    if (name.empty() || width <= 0 || height <= 0)
        throw std::runtime_error(rules.path() + ": site needs a name and a positive size");

    std::istringstream words(symmetry);
    int count = 0;
    for (std::string word; words >> word; ++count)
        if (word != "X" && word != "Y" && word != "R90")
            throw std::runtime_error(rules.path() + ": site.symmetry \"" + symmetry +
                                     "\" is not made of X, Y and R90");
    if (count == 0) throw std::runtime_error(rules.path() + ": site.symmetry is empty");

    std::ostringstream out;
    out << kPreamble
        << "SITE " << name << "\n"
        << "  CLASS CORE ;\n"
        << "  SYMMETRY " << symmetry << " ;\n"
        << "  SIZE " << microns(width) << " BY " << microns(height) << " ;\n"
        << "END " << name << "\n"
        << "\n"
        << "END LIBRARY\n";

    write_file(path, out.str());
}

}  // namespace jutick
