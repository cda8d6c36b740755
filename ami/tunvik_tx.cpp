// Tunvik TX FFE as an IBIS-AMI library: three taps one bit apart, weighted as the driver's tail DACs
// weight them. The pre and post pairs are cross-wired, so their codes are magnitudes of negative taps,
// and the null units split evenly between the loads and carry no signal. AMI_Init filters the impulse
// matrix (the statistical path) and AMI_GetWave filters the waveform (the time-domain path).

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <limits>
#include <new>
#include <stdexcept>
#include <string>
#include <vector>

#include "tunvik_tx.h"

namespace {

const char ROOT[] = "tunvik_tx";
const long UNITS = 128;

// Codes as the logic clamps them
struct Tap {
    const char *name;
    long low;
    long high;
};
const Tap TAPS[3] = {{"pre", 0, 16}, {"main", 80, 128}, {"post", 0, 48}};
const long POST_MAX = 48;

// Bit time against the sample interval
const double WHOLE_SAMPLES = 1e-6;

struct Model {
    bool valid = false;
    long codes[3] = {0, 0, 0};
    double weights[3] = {0.0, 0.0, 0.0};
    long samples_per_bit = 0;
    std::vector<double> history;
    std::string parameters_out;
    std::string message;
};

// Parameter string

struct Node {
    bool list = false;
    std::string atom;
    std::vector<Node> items;
};

class Reader {
public:
    explicit Reader(const char *text) : text_(text), at_(0) {}

    Node document()
    {
        skip();
        Node root = node();
        skip();
        if (text_[at_] != '\0')
            throw std::runtime_error("text after the closing parenthesis of the parameter tree");
        if (!root.list)
            throw std::runtime_error("the parameter string is not a parenthesised tree");
        return root;
    }

private:
    const char *text_;
    size_t at_;

    void skip()
    {
        while (text_[at_] == ' ' || text_[at_] == '\t' || text_[at_] == '\n' || text_[at_] == '\r')
            at_++;
    }

    Node node()
    {
        Node found;
        char next = text_[at_];
        if (next == '\0')
            throw std::runtime_error("the parameter string ends inside the tree");
        if (next == ')')
            throw std::runtime_error("unbalanced closing parenthesis");
        if (next == '(') {
            at_++;
            found.list = true;
            for (;;) {
                skip();
                if (text_[at_] == ')') {
                    at_++;
                    return found;
                }
                found.items.push_back(node());
            }
        }
        if (next == '"') {
            // quoted strings keep their spaces
            size_t start = ++at_;
            while (text_[at_] != '"') {
                if (text_[at_] == '\0')
                    throw std::runtime_error("unterminated string in the parameter tree");
                at_++;
            }
            found.atom.assign(text_ + start, at_ - start);
            at_++;
            return found;
        }
        size_t start = at_;
        while (text_[at_] != '\0' && text_[at_] != '(' && text_[at_] != ')' && text_[at_] != ' ' &&
               text_[at_] != '\t' && text_[at_] != '\n' && text_[at_] != '\r')
            at_++;
        found.atom.assign(text_ + start, at_ - start);
        return found;
    }
};

// Leaves named like a tap, anywhere below the root
void collect(const Node &node, const std::string &name, std::vector<const Node *> &found)
{
    if (!node.list)
        return;
    if (!node.items.empty() && !node.items[0].list && node.items[0].atom == name)
        found.push_back(&node);
    for (const Node &item : node.items)
        collect(item, name, found);
}

long integer(const Node &leaf, const char *name)
{
    if (leaf.items.size() != 2 || leaf.items[1].list)
        throw std::runtime_error(std::string(name) + " needs exactly one value");
    const std::string &text = leaf.items[1].atom;
    const char *start = text.c_str();
    char *end = nullptr;
    errno = 0;
    long value = std::strtol(start, &end, 10);
    if (text.empty() || *end != '\0' || errno != 0)
        throw std::runtime_error(std::string(name) + " = " + text + " is not an integer");
    return value;
}

void read_codes(const char *parameters, Model &model)
{
    if (parameters == nullptr)
        throw std::runtime_error("no parameter string");
    Node root = Reader(parameters).document();
    for (int tap = 0; tap < 3; tap++) {
        std::vector<const Node *> found;
        collect(root, TAPS[tap].name, found);
        if (found.empty())
            throw std::runtime_error(std::string("no ") + TAPS[tap].name + " code in the parameters");
        if (found.size() > 1)
            throw std::runtime_error(std::string(TAPS[tap].name) + " is given more than once");
        long value = integer(*found[0], TAPS[tap].name);
        if (value < TAPS[tap].low || value > TAPS[tap].high)
            throw std::runtime_error(std::string(TAPS[tap].name) + " = " + std::to_string(value) +
                                     " lies outside " + std::to_string(TAPS[tap].low) + " to " +
                                     std::to_string(TAPS[tap].high));
        model.codes[tap] = value;
    }

    // the logic's clamps: pre within 48 - post, and null not negative
    long pre = model.codes[0], main = model.codes[1], post = model.codes[2];
    if (pre > POST_MAX - post)
        throw std::runtime_error("pre = " + std::to_string(pre) + " with post = " + std::to_string(post) +
                                 " exceeds the logic's clamp of 48 - post");
    if (pre + main + post > UNITS)
        throw std::runtime_error("pre + main + post = " + std::to_string(pre + main + post) +
                                 " exceeds the 128 units");
    model.weights[0] = -static_cast<double>(pre) / UNITS;
    model.weights[1] = static_cast<double>(main) / UNITS;
    model.weights[2] = -static_cast<double>(post) / UNITS;
}

long samples_per_bit(double sample_interval, double bit_time)
{
    if (!(sample_interval > 0.0) || !(bit_time > 0.0) || !std::isfinite(sample_interval) ||
        !std::isfinite(bit_time))
        throw std::runtime_error("the sample interval and bit time must be positive");
    double ratio = bit_time / sample_interval;
    long whole = std::lround(ratio);
    if (whole < 1 || std::fabs(ratio - whole) > WHOLE_SAMPLES * ratio)
        throw std::runtime_error("the bit time is not a whole number of samples (" + std::to_string(ratio) +
                                 ")");
    return whole;
}

std::string describe(const Model &model)
{
    char text[256];
    std::snprintf(text, sizeof text,
                  "%s: codes %ld/%ld/%ld/%ld, taps %.7g %.7g %.7g at %ld samples a bit", ROOT,
                  model.codes[0], model.codes[1], model.codes[2],
                  UNITS - model.codes[0] - model.codes[1] - model.codes[2], model.weights[0],
                  model.weights[1], model.weights[2], model.samples_per_bit);
    return text;
}

// One row: y[n] = pre x[n] + main x[n - spb] + post x[n - 2 spb]
void filter_row(double *row, long size, const Model &model)
{
    std::vector<double> input(row, row + size);
    long step = model.samples_per_bit;
    for (long n = 0; n < size; n++) {
        double sum = model.weights[0] * input[n];
        if (n >= step)
            sum += model.weights[1] * input[n - step];
        if (n >= 2 * step)
            sum += model.weights[2] * input[n - 2 * step];
        row[n] = sum;
    }
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    if (AMI_memory_handle == nullptr)
        return 0;
    Model *model = new (std::nothrow) Model;
    *AMI_memory_handle = model;
    if (model == nullptr)
        return 0;
    model->parameters_out = std::string("(") + ROOT + ")";

    try {
        read_codes(AMI_parameters_in, *model);
        model->samples_per_bit = samples_per_bit(sample_interval, bit_time);
        if (impulse_matrix == nullptr || row_size < 1 || aggressors < 0)
            throw std::runtime_error("no impulse matrix");

        // statistical path: every row of the matrix, victim and aggressors alike
        for (long row = 0; row <= aggressors; row++)
            filter_row(impulse_matrix + row * row_size, row_size, *model);

        model->history.assign(2 * model->samples_per_bit, 0.0);
        model->valid = true;
        model->message = describe(*model);
    } catch (const std::exception &error) {
        model->valid = false;
        model->message = std::string(ROOT) + ": error: " + error.what();
    }

    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    if (msg != nullptr)
        *msg = const_cast<char *>(model->message.c_str());
    return model->valid ? 1 : 0;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory)
{
    Model *model = static_cast<Model *>(AMI_memory);
    if (model == nullptr)
        return 0;
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    if (wave == nullptr || wave_size < 0)
        return 0;

    // A model whose Init failed spoils the wave, so that a caller that ignores the return value still sees it.
    if (!model->valid) {
        for (long n = 0; n < wave_size; n++)
            wave[n] = std::numeric_limits<double>::quiet_NaN();
        return 0;
    }

    // time-domain path, carrying the last two bits of input from call to call
    long step = model->samples_per_bit;
    std::vector<double> input(model->history);
    input.insert(input.end(), wave, wave + wave_size);
    for (long n = 0; n < wave_size; n++)
        wave[n] = model->weights[0] * input[n + 2 * step] + model->weights[1] * input[n + step] +
                  model->weights[2] * input[n];
    model->history.assign(input.end() - 2 * step, input.end());

    // a transmitter recovers no clock
    if (clock_times != nullptr)
        clock_times[0] = -1.0;
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}  // extern "C"
