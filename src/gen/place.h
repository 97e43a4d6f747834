// ---------------------------------------------------------------------------
// place.h : placement problem of transistors into gate columns
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "netlist.h"

namespace jutick {

class Rules;
struct SolverAnswer;

// One gate column per position; a row holds at most one device there, and
// an NMOS and a PMOS with different gates may share a column (split column).
// flip = true puts the device's source on its right-hand side.
struct Placement {
    int columns = 0;
    std::vector<int> column;     // per device, in netlist order
    std::vector<bool> flip;      // per device

    bool operator==(const Placement& other) const {
        return columns == other.columns && column == other.column && flip == other.flip;
    }
};

// Least number of gate columns for each diffusion row: every pair of
// odd-degree nets beyond the first in a connected diffusion graph forces a
// break, and a break costs a column.
int diffusion_bound(const Subckt& cell);

// Nets that join NMOS and PMOS diffusion and drive no gate, in order of
// first use. No other net can cross their column, so the first goes to the
// right-hand end and the second to the left-hand end.
std::vector<std::string> wall_nets(const Subckt& cell);

// Gate nets with exactly one NMOS and one PMOS gate whose two devices also
// share a diffusion net other than a supply (an inverter's or a clocked
// stage's input pair), in order of first use; the placement puts each such
// pair in one column.
std::vector<std::string> paired_gates(const Subckt& cell);

// Devices (in netlist order) that share the inner node of a series stack:
// a net on the diffusion of exactly these two devices of one row, and on
// no gate or port. The placement puts each pair side by side.
std::vector<std::pair<size_t, size_t>> stack_pairs(const Subckt& cell);

struct Problem {
    std::string text;                    // SMT-LIB2
    std::vector<std::string> symbols;    // every declared constant
};

// Split columns that the gate nets force: a net's gates beyond its count
// in the other row find no partner of their own net, and a split column
// pairs one such NMOS gate with one such PMOS gate.
int forced_splits(const Subckt& cell);

// The most split columns that a placement in `columns` can hold; a bound
// at or above it bounds nothing.
int split_limit(const Subckt& cell, int columns);

// Columns of `placement` whose NMOS and PMOS have different gate nets.
int split_columns(const Subckt& cell, const Placement& placement);

// `excluded` holds placements whose routing answered unsat; each is
// forbidden together with its class under the symmetry clauses. At most
// `splits` columns are split; a negative bound, or one at split_limit,
// writes no clause.
Problem placement_problem(const Subckt& cell, int columns, const Rules& rules,
                          const std::vector<Placement>& excluded = {}, int splits = -1);
Placement read_placement(const Subckt& cell, int columns, const SolverAnswer& answer);

// Nets other than the supplies with terminals on both sides of contact
// column b (1 .. columns - 1), as the density bound counts them.
std::vector<int> channel_density(const Subckt& cell, const Placement& placement);

// Shared header of every problem file: resource limit, seeds and logic.
std::string problem_header(const Rules& rules, const std::string& title, const std::string& logic = "QF_LIA");

// "(and a b)" and "(or a b)" of SMT-LIB terms; one term stands alone, and
// none gives "true" and "false"
std::string conjunction(const std::vector<std::string>& terms);
std::string disjunction(const std::vector<std::string>& terms);

}  // namespace jutick
