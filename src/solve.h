#pragma once

#include <string>
#include <vector>

#include "graph.h"

namespace anstick {

struct Paths {
    bool feasible = true;
    std::vector<Coord> position;  // longest path from the source
    std::vector<int> cycle;       // arc indices of a positive cycle
};

Paths longest_paths(int nodes, const std::vector<Arc>& arcs, int source);

enum class Between { Reached, Unreached, Cycle };
Between longest_between(int nodes, const std::vector<Arc>& arcs, int from, int to, Coord& distance);

std::string describe_cycle(const std::vector<std::string>& names, const std::vector<Arc>& arcs,
                           const std::vector<int>& cycle, const std::string& axis);

struct Search {
    bool found = false;
    bool proven = false;
    Coord optimum = 0;
    Coord initial_guess = -1;  // -1 when the guess was infeasible
    std::vector<int> choice;   // 1 keeps the x arc
    std::vector<Coord> x, y;
    long nodes = 0;
    long nodes_to_optimum = 0;
    double seconds = 0;
};

// all dual pairs decided, or none fixed yet (-1)
struct Fixing {
    std::vector<int> choice;
};

Search branch_and_bound(const Instance& instance, long node_limit);

// a row cell takes whole sites
Coord round_up_to_sites(Coord width, Coord site);

// both graphs for one set of choices; -1 leaves a pair out
bool solve_choice(const Instance& instance, const std::vector<int>& choice, Paths& x, Paths& y);

}  // namespace anstick
