// ---------------------------------------------------------------------------
// types.h : shapes, labels and cell layouts shared by all stages
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

namespace jutick {

using Coord = std::int64_t;   // nanometres, the GDS database unit

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;   // x0 < x1, y0 < y1

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

// layer is a key of the rule file's [layers] table, such as "Metal1"
struct Shape {
    std::string layer;
    Rect rect;
    std::string net;          // empty for wells, implants and the boundary
};

struct Label {
    std::string layer;        // "Metal1_text"
    std::string text;
    Coord x = 0, y = 0;
};

enum class CellClass { Core, WellTap, Spacer };

struct Port {
    std::string name;
    std::string direction;    // INPUT, OUTPUT or INOUT
    std::string use;          // SIGNAL, POWER or GROUND
};

struct CellLayout {
    std::string name;
    CellClass cls = CellClass::Core;
    Coord width = 0, height = 0;
    std::vector<Port> ports;          // schematic order
    std::vector<Shape> shapes;        // in the order the GDS writer emits them
    std::vector<Label> labels;
    size_t notch_fills = 0;           // shapes that close a notch or gap within one net
};

}  // namespace jutick
