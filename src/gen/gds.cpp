// ---------------------------------------------------------------------------
// gds.cpp : GDSII stream writer
// ---------------------------------------------------------------------------
#include "gds.h"

#include <cmath>
#include <cstdint>
#include <initializer_list>
#include <limits>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "files.h"
#include "rules.h"

namespace jutick {

namespace {

// ---- record types ----------------------------------------------------------
constexpr std::uint8_t kHeader   = 0x00;
constexpr std::uint8_t kBgnLib   = 0x01;
constexpr std::uint8_t kLibName  = 0x02;
constexpr std::uint8_t kUnits    = 0x03;
constexpr std::uint8_t kEndLib   = 0x04;
constexpr std::uint8_t kBgnStr   = 0x05;
constexpr std::uint8_t kStrName  = 0x06;
constexpr std::uint8_t kEndStr   = 0x07;
constexpr std::uint8_t kBoundary = 0x08;
constexpr std::uint8_t kText     = 0x0c;
constexpr std::uint8_t kLayer    = 0x0d;
constexpr std::uint8_t kDatatype = 0x0e;
constexpr std::uint8_t kXY       = 0x10;
constexpr std::uint8_t kEndEl    = 0x11;
constexpr std::uint8_t kTextType = 0x16;
constexpr std::uint8_t kString   = 0x19;

// ---- data types ------------------------------------------------------------
constexpr std::uint8_t kNoData = 0x00;
constexpr std::uint8_t kInt2   = 0x02;
constexpr std::uint8_t kInt4   = 0x03;
constexpr std::uint8_t kReal8  = 0x05;
constexpr std::uint8_t kAscii  = 0x06;

constexpr int kStreamVersion = 600;
constexpr const char* kLibraryName = "juniper_tick";

// year, month, day, hour, minute, second of modification, then of access
constexpr std::int16_t kTimestamp[12] = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

// 8-byte excess-64 real: sign bit, 7-bit base-16 exponent, 56-bit fraction
// in [1/16, 1). Every double in range converts without rounding, because
// the fraction keeps at least 53 bits.
std::uint64_t gds_real(double value) {
    if (value == 0.0) return 0;
    if (!std::isfinite(value)) throw std::runtime_error("GDS real: value is not finite");

    std::uint64_t sign = 0;
    if (value < 0) {
        sign = std::uint64_t{1} << 63;
        value = -value;
    }

    int binary_exponent = 0;
    double fraction = std::frexp(value, &binary_exponent);   // [0.5, 1)
    int exponent = binary_exponent > 0 ? (binary_exponent + 3) / 4 : binary_exponent / 4;   // ceil
    if (exponent + 64 < 0 || exponent + 64 > 127)
        throw std::runtime_error("GDS real: " + std::to_string(value) + " is out of range");

    double scaled = std::ldexp(fraction, 56 + binary_exponent - 4 * exponent);
    auto mantissa = static_cast<std::uint64_t>(scaled);
    return sign | (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
}

// ---- record buffer ---------------------------------------------------------
class Stream {
public:
    void record(std::uint8_t type, std::uint8_t data, const std::vector<std::uint8_t>& payload = {}) {
        std::size_t length = 4 + payload.size();
        if (length > 0xfffe) throw std::runtime_error("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        bytes_.push_back(type);
        bytes_.push_back(data);
        bytes_.insert(bytes_.end(), payload.begin(), payload.end());
    }

    void int2(std::uint8_t type, std::initializer_list<int> values) {
        std::vector<std::uint8_t> payload;
        for (int value : values) {
            if (value < 0 || value > 0xffff)
                throw std::runtime_error("GDS 2-byte value " + std::to_string(value) + " is out of range");
            payload.push_back(static_cast<std::uint8_t>(value >> 8));
            payload.push_back(static_cast<std::uint8_t>(value));
        }
        record(type, kInt2, payload);
    }

    void timestamp(std::uint8_t type) {
        std::vector<std::uint8_t> payload;
        for (std::int16_t field : kTimestamp) {
            payload.push_back(static_cast<std::uint8_t>(field >> 8));
            payload.push_back(static_cast<std::uint8_t>(field));
        }
        record(type, kInt2, payload);
    }

    void text(std::uint8_t type, const std::string& value) {
        std::vector<std::uint8_t> payload(value.begin(), value.end());
        if (payload.size() % 2) payload.push_back(0);
        record(type, kAscii, payload);
    }

    void reals(std::uint8_t type, std::initializer_list<double> values) {
        std::vector<std::uint8_t> payload;
        for (double value : values) {
            std::uint64_t bits = gds_real(value);
            for (int shift = 56; shift >= 0; shift -= 8)
                payload.push_back(static_cast<std::uint8_t>(bits >> shift));
        }
        record(type, kReal8, payload);
    }

    void points(const std::vector<std::int32_t>& coordinates) {
        std::vector<std::uint8_t> payload;
        for (std::int32_t value : coordinates) {
            auto bits = static_cast<std::uint32_t>(value);
            for (int shift = 24; shift >= 0; shift -= 8)
                payload.push_back(static_cast<std::uint8_t>(bits >> shift));
        }
        record(kXY, kInt4, payload);
    }

    void tag(std::uint8_t type) { record(type, kNoData); }

    const std::vector<std::uint8_t>& bytes() const { return bytes_; }

private:
    void put16(std::uint16_t value) {
        bytes_.push_back(static_cast<std::uint8_t>(value >> 8));
        bytes_.push_back(static_cast<std::uint8_t>(value));
    }

    std::vector<std::uint8_t> bytes_;
};

// ---- checks ----------------------------------------------------------------
class Checker {
public:
    Checker(const CellLayout& cell, const Rules& rules)
        : cell_(cell), rules_(rules), grid_(rules.nm("units.grid_um")) {
        for (const auto& name : rules.layer_names()) layers_.insert(name);
    }

    std::pair<int, int> layer(const std::string& name, const std::string& what) const {
        if (!layers_.count(name))
            throw std::runtime_error(cell_.name + ": " + what + " is on layer \"" + name +
                                     "\", which " + rules_.path() + " does not list");
        return rules_.layer(name);
    }

    std::int32_t coordinate(Coord value, const std::string& what) const {
        if (value % grid_ != 0)
            throw std::runtime_error(cell_.name + ": " + what + " has coordinate " +
                                     std::to_string(value) + " nm, off the " +
                                     std::to_string(grid_) + " nm grid");
        if (value < std::numeric_limits<std::int32_t>::min() ||
            value > std::numeric_limits<std::int32_t>::max())
            throw std::runtime_error(cell_.name + ": " + what + " has coordinate " +
                                     std::to_string(value) + " nm, beyond the GDS range");
        return static_cast<std::int32_t>(value);
    }

    void rectangle(const Rect& rect, const std::string& what) const {
        if (rect.x0 >= rect.x1 || rect.y0 >= rect.y1)
            throw std::runtime_error(cell_.name + ": " + what + " is degenerate (" +
                                     std::to_string(rect.x0) + " " + std::to_string(rect.y0) + " " +
                                     std::to_string(rect.x1) + " " + std::to_string(rect.y1) + ")");
    }

private:
    const CellLayout& cell_;
    const Rules& rules_;
    Coord grid_;
    std::set<std::string> layers_;
};

}  // namespace

void write_gds(const std::string& path, const CellLayout& cell, const Rules& rules) {
    if (cell.name.empty()) throw std::runtime_error(path + ": cell has no name");
    Checker check(cell, rules);

    // Coordinates are integer nanometres, so the rule file's database unit
    // must be 1 nm for the numbers in XY to mean what the cell says.
    double dbu_um = rules.um("units.dbu_um");
    if (std::fabs(dbu_um * 1e6 - 1000) > 1e-6)
        throw std::runtime_error(rules.path() + ": units.dbu_um is " + std::to_string(dbu_um) +
                                 " but layout coordinates are in nm");

    Stream stream;

    // ---- library header ----------------------------------------------------
    stream.int2(kHeader, {kStreamVersion});
    stream.timestamp(kBgnLib);
    stream.text(kLibName, kLibraryName);
    stream.reals(kUnits, {dbu_um, dbu_um * 1e-6});

    // ---- cell --------------------------------------------------------------
    stream.timestamp(kBgnStr);
    stream.text(kStrName, cell.name);

    for (std::size_t index = 0; index < cell.shapes.size(); ++index) {
        const Shape& shape = cell.shapes[index];
        std::string what = "shape " + std::to_string(index) + " (" + shape.layer + ")";
        auto [layer, datatype] = check.layer(shape.layer, what);
        check.rectangle(shape.rect, what);
        std::int32_t x0 = check.coordinate(shape.rect.x0, what);
        std::int32_t y0 = check.coordinate(shape.rect.y0, what);
        std::int32_t x1 = check.coordinate(shape.rect.x1, what);
        std::int32_t y1 = check.coordinate(shape.rect.y1, what);

        stream.tag(kBoundary);
        stream.int2(kLayer, {layer});
        stream.int2(kDatatype, {datatype});
        stream.points({x0, y0, x1, y0, x1, y1, x0, y1, x0, y0});
        stream.tag(kEndEl);
    }

    for (std::size_t index = 0; index < cell.labels.size(); ++index) {
        const Label& label = cell.labels[index];
        std::string what = "label " + std::to_string(index) + " \"" + label.text + "\"";
        if (label.text.empty())
            throw std::runtime_error(cell.name + ": " + what + " has no text");
        auto [layer, texttype] = check.layer(label.layer, what);
        std::int32_t x = check.coordinate(label.x, what);
        std::int32_t y = check.coordinate(label.y, what);

        stream.tag(kText);
        stream.int2(kLayer, {layer});
        stream.int2(kTextType, {texttype});
        stream.points({x, y});
        stream.text(kString, label.text);
        stream.tag(kEndEl);
    }

    stream.tag(kEndStr);
    stream.tag(kEndLib);

    const auto& bytes = stream.bytes();
    write_file(path, std::string(bytes.begin(), bytes.end()));
}

}  // namespace jutick
