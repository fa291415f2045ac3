#include "instance_io.h"

#include <fstream>
#include <map>

#include "error.h"
#include "text.h"

namespace anstick {

// graph x s t a b        nodes of G_x, source and sink first
// arc x a b 10 rule      pos(b) - pos(a) >= 10, in grid units
// dual name x a b 10 y c d 20   a side may hold more arcs: x a b 10 x c b 5 y ...
// optimum 60             or: optimum infeasible
InstanceFile read_instance(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw InputError(path, 0, "file", "cannot open instance");
    InstanceFile file;
    Instance& instance = file.instance;
    instance.cell = path;
    std::map<std::string, int> index[2];
    std::string text;
    int line = 0;
    auto axis_of = [&](const std::string& word, const std::string& field) {
        if (word == "x") return 0;
        if (word == "y") return 1;
        throw InputError(path, line, field, "expected x or y, got '" + word + "'");
    };
    auto node = [&](int axis, const std::string& name, const std::string& field) {
        auto found = index[axis].find(name);
        if (found == index[axis].end()) throw InputError(path, line, field, "no node '" + name + "' in G_" + (axis ? "y" : "x"));
        return found->second;
    };
    auto weight = [&](const std::string& word, const std::string& field) {
        long long value = 0;
        if (!parse_integer(word, value)) throw InputError(path, line, field, "expected an integer weight, got '" + word + "'");
        return Coord(value);
    };
    while (std::getline(in, text)) {
        ++line;
        auto words = split_words(strip_comment(text));
        if (words.empty()) continue;
        const std::string& kind = words[0];
        if (kind == "graph") {
            if (words.size() < 4) throw InputError(path, line, "nodes", "a graph needs a source, a sink and its nodes");
            int axis = axis_of(words[1], "axis");
            if (!instance.nodes[axis].empty()) throw InputError(path, line, "axis", "graph given twice");
            for (size_t i = 2; i < words.size(); ++i) {
                if (index[axis].count(words[i])) throw InputError(path, line, "nodes", "node '" + words[i] + "' given twice");
                index[axis][words[i]] = int(instance.nodes[axis].size());
                instance.nodes[axis].push_back(words[i]);
            }
        } else if (kind == "arc") {
            if (words.size() < 5 || words.size() > 6) throw InputError(path, line, "arc", "expected: arc AXIS FROM TO WEIGHT [RULE]");
            int axis = axis_of(words[1], "axis");
            Arc arc{node(axis, words[2], "from"), node(axis, words[3], "to"), weight(words[4], "weight"),
                    words.size() == 6 ? words[5] : "case", "simple"};
            instance.arcs[axis].push_back(arc);
        } else if (kind == "dual") {
            const char* form = "expected: dual NAME x FROM TO WEIGHT [x FROM TO WEIGHT ...] y FROM TO WEIGHT [...]";
            if (words.size() < 10 || (words.size() - 2) % 4 != 0) throw InputError(path, line, "dual", form);
            DualPair pair;
            pair.name = words[1];
            for (size_t at = 2; at < words.size(); at += 4) {
                int axis = axis_of(words[at], "dual");
                if (axis == 0 && !pair.y.empty()) throw InputError(path, line, "dual", form);
                std::string side = axis ? "y" : "x";
                Arc arc{node(axis, words[at + 1], side + ".from"), node(axis, words[at + 2], side + ".to"),
                        weight(words[at + 3], side + ".weight"), pair.name, "dual"};
                (axis ? pair.y : pair.x).push_back(arc);
            }
            if (pair.x.empty() || pair.y.empty()) throw InputError(path, line, "dual", form);
            instance.duals.push_back(pair);
        } else if (kind == "optimum") {
            if (words.size() != 2) throw InputError(path, line, "optimum", "expected: optimum N");
            file.has_optimum = true;
            if (words[1] == "infeasible") file.optimum_infeasible = true;
            else file.optimum = weight(words[1], "optimum");
        } else {
            throw InputError(path, line, "element", "unknown element '" + kind + "'");
        }
    }
    for (int axis = 0; axis < 2; ++axis)
        if (instance.nodes[axis].size() < 2)
            throw InputError(path, line, "graph", std::string("no graph ") + (axis ? "y" : "x"));
    if (!file.has_optimum) throw InputError(path, line, "optimum", "the instance states no optimum");
    return file;
}

}  // namespace anstick
