#include "graph.h"

#include <algorithm>
#include <limits>
#include <map>
#include <tuple>

#include <lemon/bellman_ford.h>
#include <lemon/list_graph.h>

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
    const std::string* rule;
    Coord space;
};

constexpr int kLayers = int(Layer::Landing) + 1;

// the spacing rule of every pair of layers, looked up once for a build
class SpacingTable {
public:
    explicit SpacingTable(const RuleTable& rules) {
        for (int a = 0; a < kLayers; ++a)
            for (int b = 0; b < kLayers; ++b) table_[a][b] = spacing_rule(rules, Layer(a), Layer(b));
    }
    const std::pair<std::string, Coord>& operator()(Layer a, Layer b) const { return table_[int(a)][int(b)]; }

private:
    std::pair<std::string, Coord> table_[kLayers][kLayers];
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

// A wire's end reaches the far edge of the wire it lands on, so an object beyond that wire faces the end only
// where it faces the landing wire, and the two make one decision.
std::vector<int> landed_on(const Model& model, int wire, int other, Layer layer) {
    std::vector<int> result;
    const Object& w = model.objects()[wire];
    if (w.kind != ObjectKind::Wire) return result;
    const Object& o = model.objects()[other];
    for (int target : model.attached_to(wire)) {
        const Object& c = model.objects()[target];
        if (c.kind != ObjectKind::Wire || wire_shape_layer(c.wire_layer) != layer || c.vertical == w.vertical) continue;
        int line = w.vertical ? c.gy1 : c.gx1;
        int low = w.vertical ? w.gy1 : w.gx1, high = w.vertical ? w.gy2 : w.gx2;
        int other_low = w.vertical ? o.gy1 : o.gx1, other_high = w.vertical ? o.gy2 : o.gx2;
        if ((line == low && other_high < line) || (line == high && other_low > line)) result.push_back(target);
    }
    return result;
}

// same-net shapes of one layer that meet without leaving a notch between them
bool merge_cleanly(const Model& model, int a, int b, Layer layer) {
    std::vector<int> from_a = continued(model, a, layer), from_b = continued(model, b, layer);
    for (int c : landed_on(model, a, b, layer)) from_a.push_back(c);
    for (int c : landed_on(model, b, a, layer)) from_b.push_back(c);
    for (int x : from_a)
        for (int y : from_b)
            if (x == y || model.attached(x, y) || model.share_symbol(x, y) || notch_free(model, x, y, layer)) return true;
    return false;
}

// a poly contact and the gate that one poly wire joins it to: pad, stub and gate count as one shape
bool pad_on_own_gate(const Model& model, int a, int b) {
    const Object& oa = model.objects()[a];
    const Object& ob = model.objects()[b];
    bool pad_and_gate = (oa.kind == ObjectKind::Contact && ob.kind == ObjectKind::Device) ||
                        (oa.kind == ObjectKind::Device && ob.kind == ObjectKind::Contact);
    if (!pad_and_gate) return false;
    const Object& contact = oa.kind == ObjectKind::Contact ? oa : ob;
    if (contact.shapes.empty() || contact.shapes[0].layer != Layer::PolyLicon) return false;
    for (int wire : model.attached_to(a)) {
        const Object& w = model.objects()[wire];
        if (w.kind == ObjectKind::Wire && w.wire_layer == WireLayer::Poly && model.attached(wire, b)) return true;
    }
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
            arc.rule = *p.rule;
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
    // Magic keeps a poly contact further from p diffusion, for its PSDM
    if ((a == Layer::PolyLicon && (b == Layer::PDiff || b == Layer::PTap)) ||
        (b == Layer::PolyLicon && (a == Layer::PDiff || a == Layer::PTap)))
        return {"licon.9+psdm.5a", rules.get("licon.9+psdm.5a")};
    if ((a == Layer::PolyLicon && diffusion(b)) || (b == Layer::PolyLicon && diffusion(a)))
        return {"licon.14", rules.get("licon.14")};
    if (licon(a) && licon(b)) return {"licon.2", rules.get("licon.2")};
    // a cut partly over the cut below breaks both in Magic, so an mcon keeps its own spacing from a licon
    if ((a == Layer::Mcon && licon(b)) || (b == Layer::Mcon && licon(a))) return {"ct.2", rules.get("ct.2")};
    if (a == Layer::Li && b == Layer::Li) return {"li.3", rules.get("li.3")};
    if (a == Layer::Mcon && b == Layer::Mcon) return {"ct.2", rules.get("ct.2")};
    if ((a == Layer::M1 || a == Layer::Landing) && (b == Layer::M1 || b == Layer::Landing))
        return {"m1.2", rules.get("m1.2")};
    return {"", 0};
}

namespace {

// longest paths from the tail of every candidate asked about, over the arcs kept so far
class Walls {
public:
    Walls(int nodes, const std::vector<Arc>& arcs, HeldTest test)
        : test_(test), out_(nodes), length_(graph_) {
        for (int i = 0; i < nodes; ++i) node_.push_back(graph_.addNode());
        for (const auto& arc : arcs) add(arc);
    }

    Between between(int from, int to, Coord& distance) {
        if (test_ == HeldTest::BellmanFord) return longest_between(int(out_.size()), arcs_, from, to, distance);
        Row& row = row_of(from);
        if (row.cycle) return Between::Cycle;
        if (row.position[to] == kUnreached) return Between::Unreached;
        distance = row.position[to];
        return Between::Reached;
    }

    void keep(const Arc& arc) {
        add(arc);
        if (test_ == HeldTest::Incremental)
            for (auto& entry : rows_) raise(entry.second, arc);
    }

private:
    static constexpr Coord kUnreached = std::numeric_limits<Coord>::min();

    struct Row {
        bool cycle = false;
        std::vector<Coord> position;
    };

    void add(const Arc& arc) {
        if (test_ == HeldTest::BellmanFord) {
            arcs_.push_back(arc);
            return;
        }
        out_[arc.from].push_back({arc.to, arc.weight});
        length_.set(graph_.addArc(node_[arc.from], node_[arc.to]), -arc.weight);
    }

    // the first question from a node runs LEMON's Bellman-Ford on the graph kept so far
    Row& row_of(int from) {
        auto found = rows_.find(from);
        if (found != rows_.end()) return found->second;
        Row& row = rows_[from];
        lemon::BellmanFord<lemon::ListDigraph, lemon::ListDigraph::ArcMap<Coord>> bellman(graph_, length_);
        bellman.init();
        bellman.addSource(node_[from]);
        row.cycle = !bellman.checkedStart();
        if (row.cycle) return row;
        row.position.resize(node_.size());
        for (size_t i = 0; i < node_.size(); ++i)
            row.position[i] = bellman.reached(node_[i]) ? -bellman.dist(node_[i]) : kUnreached;
        return row;
    }

    // before the arc every kept arc held in the row, so a rise that comes back to the tail closes a positive cycle
    void raise(Row& row, const Arc& arc) {
        if (row.cycle || row.position[arc.from] == kUnreached) return;
        Coord reach = row.position[arc.from] + arc.weight;
        if (row.position[arc.to] != kUnreached && reach <= row.position[arc.to]) return;
        row.position[arc.to] = reach;
        std::vector<int> queue = {arc.to};
        while (!queue.empty()) {
            int node = queue.back();
            queue.pop_back();
            for (const auto& edge : out_[node]) {
                Coord next = row.position[node] + edge.second;
                if (row.position[edge.first] != kUnreached && next <= row.position[edge.first]) continue;
                if (edge.first == arc.from) {
                    row.cycle = true;
                    return;
                }
                row.position[edge.first] = next;
                queue.push_back(edge.first);
            }
        }
    }

    HeldTest test_;
    std::vector<Arc> arcs_;
    std::vector<std::vector<std::pair<int, Coord>>> out_;
    lemon::ListDigraph graph_;
    std::vector<lemon::ListDigraph::Node> node_;
    lemon::ListDigraph::ArcMap<Coord> length_;
    std::map<int, Row> rows_;
};

// the first segment of every wire stands for the whole wire, so that one wire and another object make one pair
std::vector<int> owners(const Model& model) {
    std::vector<int> owner(model.objects().size());
    std::map<int, int> first_segment;
    for (size_t i = 0; i < owner.size(); ++i) {
        const Object& o = model.objects()[i];
        owner[i] = o.kind == ObjectKind::Wire ? first_segment.emplace(o.source_index, int(i)).first->second : int(i);
    }
    return owner;
}

void add_arc_once(std::vector<Arc>& arcs, const Arc& arc) {
    for (auto& kept : arcs) {
        if (kept.from != arc.from || kept.to != arc.to) continue;
        if (arc.weight > kept.weight) kept = arc;
        return;
    }
    arcs.push_back(arc);
}

}  // namespace

Instance build_instance(const Model& model, HeldTest test) {
    Instance instance;
    instance.cell = model.cell().name;
    const auto& objects = model.objects();
    for (int axis = 0; axis < 2; ++axis) {
        instance.nodes[axis] = model.node_names(Axis(axis));
        instance.arcs[axis] = model.arcs(Axis(axis));
    }

    const std::vector<int> owner = owners(model);
    const SpacingTable spacing(model.rules());

    std::vector<Candidate> simple;
    std::vector<DualPair> duals;
    std::vector<std::string> dual_rules;
    std::vector<LayerPair> pairs;
    std::vector<std::pair<std::string, std::vector<LayerPair>>> by_rule;
    std::map<std::tuple<int, int, std::string>, size_t> dual_of;
    for (size_t i = 0; i < objects.size(); ++i) {
        for (size_t j = i + 1; j < objects.size(); ++j) {
            const Object& a = objects[i];
            const Object& b = objects[j];
            if (a.kind == ObjectKind::Rail && b.kind == ObjectKind::Rail) continue;
            if (model.attached(int(i), int(j))) continue;
            bool same_island = false;
            for (int island : a.islands)
                for (int other : b.islands) same_island = same_island || island == other;
            const bool one_poly_shape = pad_on_own_gate(model, int(i), int(j));
            pairs.clear();
            for (const auto& sa : a.shapes) {
                for (const auto& sb : b.shapes) {
                    const auto& rule = spacing(sa.layer, sb.layer);
                    if (rule.first.empty()) continue;
                    if (same_island && (rule.first == "difftap.3" || rule.first == "poly.4")) continue;
                    if (one_poly_shape && rule.first == "poly.2") continue;
                    // a pin's landing keeps clear of other nets' met1 only
                    bool landing = sa.layer == Layer::Landing || sb.layer == Layer::Landing;
                    if (landing && !sa.net.empty() && sa.net == sb.net) continue;
                    bool same_net = !sa.net.empty() && sa.net == sb.net && sa.layer == sb.layer;
                    if (same_net && merge_cleanly(model, int(i), int(j), sa.layer)) continue;
                    pairs.push_back({&sa, &sb, &rule.first, rule.second});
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
            if (x_apart && y_apart) {
                // one decision for each rule between the two objects, so that one rule may hold in x while
                // another holds in y, and one only however many segments of a wire face the other object
                by_rule.clear();
                for (const auto& p : pairs) {
                    auto group = std::find_if(by_rule.begin(), by_rule.end(),
                                              [&](const auto& g) { return g.first == *p.rule; });
                    if (group == by_rule.end()) by_rule.push_back({*p.rule, {p}});
                    else group->second.push_back(p);
                }
                // rules in name order, so that the pairs come in a fixed order
                std::sort(by_rule.begin(), by_rule.end(),
                          [](const auto& g, const auto& h) { return g.first < h.first; });
                for (const auto& group : by_rule) {
                    Arc x_arc = a_left ? facing(a, b, group.second, true, Axis::X)
                                       : facing(b, a, group.second, false, Axis::X);
                    Arc y_arc = a_below ? facing(a, b, group.second, true, Axis::Y)
                                        : facing(b, a, group.second, false, Axis::Y);
                    x_arc.kind = y_arc.kind = "dual";
                    auto key =
                        std::make_tuple(std::min(owner[i], owner[j]), std::max(owner[i], owner[j]), group.first);
                    auto found = dual_of.find(key);
                    if (found == dual_of.end()) {
                        found = dual_of.emplace(key, duals.size()).first;
                        DualPair pair;
                        pair.a = int(i);
                        pair.b = int(j);
                        duals.push_back(std::move(pair));
                        dual_rules.push_back(group.first);
                    }
                    add_arc_once(duals[found->second].x, x_arc);
                    add_arc_once(duals[found->second].y, y_arc);
                }
            } else if (x_apart) {
                Arc arc = a_left ? facing(a, b, pairs, true, Axis::X) : facing(b, a, pairs, false, Axis::X);
                simple.push_back({Axis::X, arc, a_left ? b.gx1 - a.gx2 : a.gx1 - b.gx2});
            } else {
                Arc arc = a_below ? facing(a, b, pairs, true, Axis::Y) : facing(b, a, pairs, false, Axis::Y);
                simple.push_back({Axis::Y, arc, a_below ? b.gy1 - a.gy2 : a.gy1 - b.gy2});
            }
        }
    }

    // where each poly contact stands in the band
    for (const Choice& choice : model.choices()) {
        DualPair pair;
        pair.x = choice.x;
        pair.y = choice.y;
        pair.a = pair.b = choice.object;
        duals.push_back(std::move(pair));
        dual_rules.push_back(choice.rule);
    }

    // near pairs first, so that far pairs find the walls between them already in place; a pair is held only
    // through arcs kept before it, never through its own
    std::vector<size_t> order(simple.size());
    for (size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](size_t p, size_t q) { return simple[p].gap < simple[q].gap; });
    Walls walls[2] = {Walls(int(instance.nodes[0].size()), instance.arcs[0], test),
                      Walls(int(instance.nodes[1].size()), instance.arcs[1], test)};
    bool usable[2] = {true, true};
    for (size_t index : order) {
        const Candidate& c = simple[index];
        int axis = int(c.axis);
        if (usable[axis]) {
            Coord held = 0;
            auto state = walls[axis].between(c.arc.from, c.arc.to, held);
            if (state == Between::Cycle) {
                usable[axis] = false;
            } else if (state == Between::Reached && held >= c.arc.weight) {
                ++instance.pairs_dropped;
                continue;
            }
        }
        instance.arcs[axis].push_back(c.arc);
        if (usable[axis]) walls[axis].keep(c.arc);
    }
    for (size_t k = 0; k < duals.size(); ++k) {
        DualPair& pair = duals[k];
        bool held = false;
        for (int axis = 0; axis < 2 && !held; ++axis) {
            if (!usable[axis]) continue;
            held = true;
            for (const Arc& arc : axis == 0 ? pair.x : pair.y) {
                Coord distance = 0;
                auto state = walls[axis].between(arc.from, arc.to, distance);
                held = held && state == Between::Reached && distance >= arc.weight;
            }
        }
        if (held) {
            ++instance.pairs_dropped;
            continue;
        }
        // named only once kept, because most candidates are held by walls
        pair.name = pair.a == pair.b ? objects[pair.a].name + " " + dual_rules[k]
                                     : objects[pair.a].name + " / " + objects[pair.b].name + " " + dual_rules[k];
        instance.duals.push_back(pair);
    }
    return instance;
}

}  // namespace anstick
