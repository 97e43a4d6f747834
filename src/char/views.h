// ---------------------------------------------------------------------------
// views.h : Verilog specify blocks and figures from Liberty
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>

#include "liberty.h"

namespace jutick::character {

// The behavioural model BODY with a specify block before its endmodule:
// one (IN => OUT) = (rise, fall) for each timing group of CELL, each the
// entry [slew index][load index] of its cell_rise and cell_fall.
std::string write_verilog(const LibGroup& library, const std::string& cell, const std::string& body,
                          std::pair<std::size_t, std::size_t> at, const std::string& generated_by);

// A cell driving four of its own inputs, with an input slew equal to the
// slew it gives them.
struct CellFigures {
    double area = 0;                        // um2
    double input_pf = 0;                    // pin capacitance of the input
    double fo4_slew_ns = 0;
    double fo4_load_pf = 0;
    double fo4_rise_ns = 0, fo4_fall_ns = 0;
    double fo4_delay_ns = 0;                // mean of rise and fall
    double energy_pj = 0;                   // mean of rise and fall internal energy at that point
    double leakage_pw = 0;                  // cell_leakage_power
};

CellFigures cell_figures(const LibGroup& library, const std::string& cell, const std::string& input,
                         const std::string& output);

}  // namespace jutick::character
