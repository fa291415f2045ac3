#include "graph.h"

#include <algorithm>
#include <map>
#include <limits>

#include "error.h"
#include "solve.h"

namespace anstick {

namespace {

bool diffusion(Layer l) { return l == Layer::NDiff || l == Layer::PDiff || l == Layer::NTap || l == Layer::PTap; }
bool tap(Layer l) { return l == Layer::NTap || l == Layer::PTap; }
bool licon(Layer l) { return l == Layer::DiffLicon || l == Layer::TapLicon || l == Layer::PolyLicon; }
bool gate(Layer l) { return l == Layer::NGate || l == Layer::PGate; }

struct LayerPair {
    const Shape* a;
    const Shape* b;
    std::string rule;
    Coord space;
};

// whether a symbol or wire sticks out across the wire it hangs on
bool protrudes(const Model& model, int object, int wire) {
    const Object& o = model.objects()[object];
    const Object& w = model.objects()[wire];
    if (o.kind == ObjectKind::Wire || o.kind == ObjectKind::Rail) return true;
    Coord low = 0, high = 0;
    if (!model.slide(wire, object, low, high)) return true;
    if (low != high) return true;
    Layer layer = wire_shape_layer(w.wire_layer);
    for (const auto& s : o.shapes) {
        if (s.layer != layer) continue;
        Coord across = w.vertical ? s.right - s.left : s.top - s.bottom;
        if (across > w.width) return true;
    }
    return false;
}

// which side of a wire an object lies on, across the wire: -1, 1, or 0 for both or on it
int side_of(const Object& o, const Object& wire) {
    int low = wire.vertical ? o.gx1 : o.gy1, high = wire.vertical ? o.gx2 : o.gy2;
    int line = wire.vertical ? wire.gx1 : wire.gy1;
    if (high <= line && low < line) return -1;
    if (low >= line && high > line) return 1;
    return 0;
}

// a wire on another layer joins nothing on this one
bool notch_free(const Model& model, int a, int b, Layer layer) {
    for (int wire : model.attached_to(a)) {
        const Object& w = model.objects()[wire];
        if (w.kind != ObjectKind::Wire || wire_shape_layer(w.wire_layer) != layer) continue;
        if (!model.attached(wire, b)) continue;
        int side_a = side_of(model.objects()[a], w), side_b = side_of(model.objects()[b], w);
        if (side_a != 0 && side_b != 0 && side_a != side_b) return true;
        // a notch beside the wire needs both shapes to stick out of it
        if (!protrudes(model, a, wire) || !protrudes(model, b, wire)) return true;
    }
    return false;
}

// an object with the wires that continue it straight, neither one wider than the other across the wire
std::vector<int> continued(const Model& model, int object, Layer layer) {
    std::vector<int> result = {object};
    const Object& o = model.objects()[object];
    for (int wire : model.attached_to(object)) {
        const Object& w = model.objects()[wire];
        if (w.kind != ObjectKind::Wire || wire_shape_layer(w.wire_layer) != layer) continue;
        if (o.kind == ObjectKind::Wire || protrudes(model, object, wire)) continue;
        bool narrower = true;
        for (const auto& s : o.shapes)
            if (s.layer == layer && (w.vertical ? s.right - s.left : s.top - s.bottom) < w.width) narrower = false;
        if (narrower) result.push_back(wire);
    }
    return result;
}

// same-net shapes of one layer that meet without leaving a notch between them
bool merge_cleanly(const Model& model, int a, int b, Layer layer) {
    for (int x : continued(model, a, layer))
        for (int y : continued(model, b, layer))
            if (x == y || model.attached(x, y) || model.share_symbol(x, y) || notch_free(model, x, y, layer)) return true;
    return false;
}

struct Candidate {
    Axis axis;
    Arc arc;
    int gap;
};

Arc facing(const Object& low, const Object& high, const std::vector<LayerPair>& pairs, bool low_is_a, Axis axis) {
    Arc arc;
    arc.from = axis == Axis::X ? low.right : low.top;
    arc.to = axis == Axis::X ? high.left : high.bottom;
    arc.weight = std::numeric_limits<Coord>::min();
    for (const auto& p : pairs) {
        const Shape* sl = low_is_a ? p.a : p.b;
        const Shape* sh = low_is_a ? p.b : p.a;
        Coord w = axis == Axis::X ? sl->right + p.space - sh->left : sl->top + p.space - sh->bottom;
        if (w > arc.weight) {
            arc.weight = w;
            arc.rule = p.rule;
        }
    }
    arc.kind = "simple";
    return arc;
}

}  // namespace

std::pair<std::string, Coord> spacing_rule(const RuleTable& rules, Layer a, Layer b) {
    if (diffusion(a) && diffusion(b)) return {"difftap.3", rules.get("difftap.3")};
    if (a == Layer::Poly && b == Layer::Poly) return {"poly.2", rules.get("poly.2")};
    if ((a == Layer::Poly && diffusion(b)) || (b == Layer::Poly && diffusion(a))) {
        bool to_tap = tap(a) || tap(b);
        return to_tap ? std::make_pair(std::string("poly.5"), rules.get("poly.5"))
                      : std::make_pair(std::string("poly.4"), rules.get("poly.4"));
    }
    if ((gate(a) && b == Layer::DiffLicon) || (gate(b) && a == Layer::DiffLicon)) return {"licon.11", rules.get("licon.11")};
    if ((a == Layer::PolyLicon && diffusion(b)) || (b == Layer::PolyLicon && diffusion(a)))
        return {"licon.14", rules.get("licon.14")};
    if (licon(a) && licon(b)) return {"licon.2", rules.get("licon.2")};
    if (a == Layer::Li && b == Layer::Li) return {"li.3", rules.get("li.3")};
    if (a == Layer::Mcon && b == Layer::Mcon) return {"ct.2", rules.get("ct.2")};
    if (a == Layer::M1 && b == Layer::M1) return {"m1.2", rules.get("m1.2")};
    return {"", 0};
}

Instance build_instance(const Model& model) {
    Instance instance;
    instance.cell = model.cell().name;
    const auto& objects = model.objects();
    for (int axis = 0; axis < 2; ++axis) {
        instance.nodes[axis] = model.node_names(Axis(axis));
        instance.arcs[axis] = model.arcs(Axis(axis));
    }

    std::vector<Candidate> simple;
    std::vector<DualPair> duals;
    for (size_t i = 0; i < objects.size(); ++i) {
        for (size_t j = i + 1; j < objects.size(); ++j) {
            const Object& a = objects[i];
            const Object& b = objects[j];
            if (a.kind == ObjectKind::Rail && b.kind == ObjectKind::Rail) continue;
            if (model.attached(int(i), int(j))) continue;
            bool same_island = false;
            for (int island : a.islands)
                for (int other : b.islands) same_island = same_island || island == other;
            std::vector<LayerPair> pairs;
            for (const auto& sa : a.shapes) {
                for (const auto& sb : b.shapes) {
                    auto rule = spacing_rule(model.rules(), sa.layer, sb.layer);
                    if (rule.first.empty()) continue;
                    if (same_island && (rule.first == "difftap.3" || rule.first == "poly.4")) continue;
                    bool same_net = !sa.net.empty() && sa.net == sb.net && sa.layer == sb.layer;
                    if (same_net && merge_cleanly(model, int(i), int(j), sa.layer)) continue;
                    pairs.push_back({&sa, &sb, rule.first, rule.second});
                }
            }
            if (pairs.empty()) continue;
            ++instance.pairs_considered;
            bool a_left = a.gx2 < b.gx1, b_left = b.gx2 < a.gx1;
            bool a_below = a.gy2 < b.gy1, b_below = b.gy2 < a.gy1;
            bool x_apart = a_left || b_left, y_apart = a_below || b_below;
            if (!x_apart && !y_apart)
                throw InputError(model.cell().file, b.line, "at",
                                 b.name + " overlaps " + a.name + " (line " + std::to_string(a.line) + ") on the grid");
            std::string name = a.name + " / " + b.name;
            Arc x_arc, y_arc;
            int x_gap = 0, y_gap = 0;
            if (x_apart) {
                x_arc = a_left ? facing(a, b, pairs, true, Axis::X) : facing(b, a, pairs, false, Axis::X);
                x_gap = a_left ? b.gx1 - a.gx2 : a.gx1 - b.gx2;
            }
            if (y_apart) {
                y_arc = a_below ? facing(a, b, pairs, true, Axis::Y) : facing(b, a, pairs, false, Axis::Y);
                y_gap = a_below ? b.gy1 - a.gy2 : a.gy1 - b.gy2;
            }
            if (x_apart && y_apart) {
                // one decision for each rule, so that one rule may hold in x while another holds in y
                std::map<std::string, std::vector<LayerPair>> by_rule;
                for (const auto& p : pairs) by_rule[p.rule].push_back(p);
                for (const auto& group : by_rule) {
                    DualPair pair;
                    pair.x = a_left ? facing(a, b, group.second, true, Axis::X)
                                    : facing(b, a, group.second, false, Axis::X);
                    pair.y = a_below ? facing(a, b, group.second, true, Axis::Y)
                                     : facing(b, a, group.second, false, Axis::Y);
                    pair.x.kind = pair.y.kind = "dual";
                    pair.a = int(i);
                    pair.b = int(j);
                    pair.name = name + " " + group.first;
                    duals.push_back(pair);
                }
            } else if (x_apart) {
                simple.push_back({Axis::X, x_arc, x_gap});
            } else {
                simple.push_back({Axis::Y, y_arc, y_gap});
            }
        }
    }

    // near pairs first, so that far pairs find the walls between them already in place
    std::stable_sort(simple.begin(), simple.end(), [](const Candidate& p, const Candidate& q) { return p.gap < q.gap; });
    bool usable[2] = {true, true};
    for (const auto& c : simple) {
        int axis = int(c.axis);
        if (usable[axis]) {
            Coord held = 0;
            auto state = longest_between(int(instance.nodes[axis].size()), instance.arcs[axis], c.arc.from, c.arc.to, held);
            if (state == Between::Cycle) {
                usable[axis] = false;
            } else if (state == Between::Reached && held >= c.arc.weight) {
                ++instance.pairs_dropped;
                continue;
            }
        }
        instance.arcs[axis].push_back(c.arc);
    }
    for (const auto& pair : duals) {
        bool held = false;
        for (int axis = 0; axis < 2 && !held; ++axis) {
            if (!usable[axis]) continue;
            const Arc& arc = axis == 0 ? pair.x : pair.y;
            Coord distance = 0;
            auto state = longest_between(int(instance.nodes[axis].size()), instance.arcs[axis], arc.from, arc.to, distance);
            held = state == Between::Reached && distance >= arc.weight;
        }
        if (held) {
            ++instance.pairs_dropped;
            continue;
        }
        instance.duals.push_back(pair);
    }
    return instance;
}

}  // namespace anstick
