// ---------------------------------------------------------------------------
// listing.cpp : plain shape listing of a cell, read back by KLayout
// ---------------------------------------------------------------------------
#include "listing.h"

#include <algorithm>
#include <fstream>
#include <stdexcept>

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

CellLayout read_listing(const std::string& path, const std::vector<std::string>& layers) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": no such listing");
    nlohmann::json doc;
    try {
        doc = nlohmann::json::parse(file);
    } catch (const nlohmann::json::parse_error& error) {
        throw std::runtime_error(path + ": garbled JSON listing (" + error.what() + ")");
    }
    auto fail = [&](const std::string& what) { return std::runtime_error(path + ": " + what); };
    auto field = [&](const nlohmann::json& record, const char* key, nlohmann::json::value_t kind,
                     const std::string& where) -> const nlohmann::json& {
        if (!record.is_object() || !record.contains(key))
            throw fail(where + ": no " + key);
        const nlohmann::json& value = record.at(key);
        bool fits = kind == nlohmann::json::value_t::number_integer ? value.is_number_integer() : value.type() == kind;
        if (!fits)
            throw fail(where + ": " + key + " is not " +
                       (kind == nlohmann::json::value_t::string  ? "a string"
                        : kind == nlohmann::json::value_t::array ? "a list"
                                                                 : "an integer"));
        return value;
    };
    using kind = nlohmann::json::value_t;

    CellLayout cell;
    cell.name = field(doc, "cell", kind::string, "listing").get<std::string>();
    const std::string cls = field(doc, "class", kind::string, "listing").get<std::string>();
    if (cls == class_name(CellClass::WellTap))
        cell.cls = CellClass::WellTap;
    else if (cls == class_name(CellClass::Spacer))
        cell.cls = CellClass::Spacer;
    else if (cls != class_name(CellClass::Core))
        throw fail("listing: unknown class " + cls);
    cell.width = field(doc, "width_nm", kind::number_integer, "listing").get<Coord>();
    cell.height = field(doc, "height_nm", kind::number_integer, "listing").get<Coord>();
    if (cell.width <= 0 || cell.height <= 0)
        throw fail("listing: width_nm and height_nm must be positive");

    const nlohmann::json& ports = field(doc, "ports", kind::array, "listing");
    for (size_t i = 0; i < ports.size(); ++i) {
        const std::string where = "ports[" + std::to_string(i) + "]";
        cell.ports.push_back({field(ports[i], "name", kind::string, where).get<std::string>(),
                              field(ports[i], "direction", kind::string, where).get<std::string>(),
                              field(ports[i], "use", kind::string, where).get<std::string>()});
    }
    const nlohmann::json& shapes = field(doc, "shapes", kind::array, "listing");
    for (size_t i = 0; i < shapes.size(); ++i) {
        const std::string where = "shapes[" + std::to_string(i) + "]";
        Shape shape;
        shape.layer = field(shapes[i], "layer", kind::string, where).get<std::string>();
        if (std::find(layers.begin(), layers.end(), shape.layer) == layers.end())
            throw fail(where + ": layer " + shape.layer + " is not in the rule file");
        const nlohmann::json& rect = field(shapes[i], "rect", kind::array, where);
        if (rect.size() != 4 || !std::all_of(rect.begin(), rect.end(), [](const nlohmann::json& number) {
                return number.is_number_integer();
            }))
            throw fail(where + ": rect is not four integers");
        shape.rect = {rect[0].get<Coord>(), rect[1].get<Coord>(), rect[2].get<Coord>(), rect[3].get<Coord>()};
        if (shape.rect.x0 >= shape.rect.x1 || shape.rect.y0 >= shape.rect.y1)
            throw fail(where + ": rect " + rect.dump() + " is empty or inverted");
        shape.net = field(shapes[i], "net", kind::string, where).get<std::string>();
        cell.shapes.push_back(shape);
    }
    const nlohmann::json& labels = field(doc, "labels", kind::array, "listing");
    for (size_t i = 0; i < labels.size(); ++i) {
        const std::string where = "labels[" + std::to_string(i) + "]";
        cell.labels.push_back({field(labels[i], "layer", kind::string, where).get<std::string>(),
                               field(labels[i], "text", kind::string, where).get<std::string>(),
                               field(labels[i], "x", kind::number_integer, where).get<Coord>(),
                               field(labels[i], "y", kind::number_integer, where).get<Coord>()});
    }
    return cell;
}

}  // namespace jutick
