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

struct PlacedShape {
    int object;
    const Shape* shape;
    Rect rect;
};

// every shape of every object where the solution puts it
std::vector<PlacedShape> place_shapes(const Model& model, const Placement& placement);

// absolute shapes of every object in Magic layer types
std::vector<Paint> paint_layout(const Model& model, const Placement& placement);

// the placed shapes as a JSON list
std::string shapes_json(const Model& model, const Placement& placement);

std::string write_mag(const Model& model, const Placement& placement);

}  // namespace anstick
