// ---------------------------------------------------------------------------
// listing.cpp : plain shape listing of a cell, read back by KLayout
// ---------------------------------------------------------------------------
#include "listing.h"

#include <nlohmann/json.hpp>

#include "files.h"

namespace jutick {

std::string class_name(CellClass cls) {
    switch (cls) {
    case CellClass::WellTap:
        return "CORE WELLTAP";
    case CellClass::Spacer:
        return "CORE SPACER";
    default:
        return "CORE";
    }
}

void write_listing(const std::string& path, const CellLayout& cell) {
    nlohmann::ordered_json doc;
    doc["cell"] = cell.name;
    doc["class"] = class_name(cell.cls);
    doc["width_nm"] = cell.width;
    doc["height_nm"] = cell.height;
    doc["ports"] = nlohmann::ordered_json::array();
    for (const Port& port : cell.ports)
        doc["ports"].push_back({{"name", port.name}, {"direction", port.direction}, {"use", port.use}});
    doc["shapes"] = nlohmann::ordered_json::array();
    for (const Shape& shape : cell.shapes)
        doc["shapes"].push_back({{"layer", shape.layer},
                                 {"rect", {shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1}},
                                 {"net", shape.net}});
    doc["labels"] = nlohmann::ordered_json::array();
    for (const Label& label : cell.labels)
        doc["labels"].push_back({{"layer", label.layer}, {"text", label.text}, {"x", label.x}, {"y", label.y}});

    write_file(path, doc.dump(1) + "\n");
}

}  // namespace jutick
