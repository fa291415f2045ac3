#pragma once

#include <string>

#include "model.h"
#include "solve.h"

namespace anstick {

struct Placement {
    std::vector<Coord> x, y;
    Coord width = 0;  // rounded up to whole sites
};

struct Rect {
    Coord x1, y1, x2, y2;
};

struct Paint {
    std::string type;
    Rect rect;
};

// absolute shapes of every object in Magic layer types
std::vector<Paint> paint_layout(const Model& model, const Placement& placement);

std::string write_mag(const Model& model, const Placement& placement);

}  // namespace anstick
