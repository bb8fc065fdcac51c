// Floating-point trap for ngspice runs of OSDI device models (LD_PRELOAD).
//
// Every eval function of each .osdi library that ngspice opens is wrapped, so that invalid
// operations (log of a negative number, 0/0, inf - inf) raise SIGFPE inside the model, and the
// handler names the device instance and the simulation time of the evaluation. The trap is armed
// only inside device evaluations, because ngspice itself compares NaNs on purpose elsewhere.
//
// FPTRAP_SKIP=N leaves the first N evaluations untrapped. FPTRAP_WATCH=T prints, for every
// round of device evaluations from simulation time T on, the terminal with the largest voltage,
// which shows the Newton iterates walking off before the NaN.

#define _GNU_SOURCE
#include <dlfcn.h>
#include <execinfo.h>
#include <fenv.h>
#include <math.h>
#include <signal.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

typedef uint32_t (*eval_fn)(void *handle, void *inst, void *model, void *info);

// ngspice passes this as the handle of every OSDI call
struct ngspice_handle {
    uint32_t kind;
    char *name;
};

// OsdiSimInfo starts with OsdiSimParas (four pointers), then abstime and the last solution
struct sim_info {
    void *paras[4];
    double abstime;
    double *prev_solve;
};

// leading fields of OsdiDescriptor (OSDI 0.3 and 0.4) and OsdiNode
struct descriptor_head {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    struct node { char *name; char *units; char *residual_units; uint32_t offsets[4]; int flow; } *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
};

#define SLOTS 16
static eval_fn original[SLOTS];
static const struct descriptor_head *described[SLOTS];
static int used;

static const char *current_name;
static double current_time;
static const struct descriptor_head *current_descriptor;
static const char *current_instance;
static const double *current_solution;
static unsigned long evaluations;
static unsigned long skip;

static double watch_from = -1;
static const void *first_instance;
static double round_time, round_largest;
static const char *round_device, *round_terminal;
static unsigned long rounds;

static void watch(const struct descriptor_head *descriptor, const char *inst,
                  const struct sim_info *info, const char *name)
{
    if (!first_instance)
        first_instance = inst;
    if (inst == first_instance) {
        if (round_device && round_time >= watch_from)
            fprintf(stderr, "fptrap: round %lu at %.6e s: largest %.4g V at %s of %s\n", rounds,
                    round_time, round_largest, round_terminal, round_device);
        rounds++;
        round_largest = 0;
        round_device = NULL;
        round_time = info->abstime;
    }
    const uint32_t *mapping = (const uint32_t *)(inst + descriptor->node_mapping_offset);
    for (uint32_t k = 0; k < descriptor->num_terminals; k++) {
        double value = info->prev_solve[mapping[k]];
        if (fabs(value) > fabs(round_largest)) {
            round_largest = value;
            round_device = name;
            round_terminal = descriptor->nodes[k].name;
        }
    }
}

static void report(int signal_number)
{
    char text[512];
    int length = snprintf(text, sizeof text,
                          "fptrap: invalid floating-point operation in device %s at time %.6e s, "
                          "evaluation %lu (signal %d)\n",
                          current_name ? current_name : "(outside a device evaluation)",
                          current_time, evaluations, signal_number);
    if (length > 0)
        write(STDERR_FILENO, text, (size_t)length);

    // terminal voltages of the iterate that the model was handed
    if (current_descriptor && current_instance && current_solution) {
        const uint32_t *mapping =
            (const uint32_t *)(current_instance + current_descriptor->node_mapping_offset);
        for (uint32_t k = 0; k < current_descriptor->num_terminals; k++) {
            length = snprintf(text, sizeof text, "fptrap:   %s = %.6g V\n",
                              current_descriptor->nodes[k].name, current_solution[mapping[k]]);
            if (length > 0)
                write(STDERR_FILENO, text, (size_t)length);
        }
    }
    void *frames[32];
    int count = backtrace(frames, 32);
    backtrace_symbols_fd(frames, count, STDERR_FILENO);
    _exit(86);
}

static uint32_t trapped(int slot, void *handle, void *inst, void *model, void *info)
{
    evaluations++;
    if (evaluations <= skip)
        return original[slot](handle, inst, model, info);

    current_name = ((struct ngspice_handle *)handle)->name;
    if (watch_from >= 0)
        watch(described[slot], inst, info, current_name);
    current_time = ((struct sim_info *)info)->abstime;
    current_solution = ((struct sim_info *)info)->prev_solve;
    current_descriptor = described[slot];
    current_instance = inst;
    feclearexcept(FE_ALL_EXCEPT);
    feenableexcept(FE_INVALID);
    uint32_t flags = original[slot](handle, inst, model, info);
    fedisableexcept(FE_INVALID);
    current_name = NULL;
    return flags;
}

#define WRAPPER(k) \
    static uint32_t wrapper_##k(void *h, void *i, void *m, void *s) { return trapped(k, h, i, m, s); }
WRAPPER(0) WRAPPER(1) WRAPPER(2) WRAPPER(3) WRAPPER(4) WRAPPER(5) WRAPPER(6) WRAPPER(7)
WRAPPER(8) WRAPPER(9) WRAPPER(10) WRAPPER(11) WRAPPER(12) WRAPPER(13) WRAPPER(14) WRAPPER(15)
static const eval_fn wrappers[SLOTS] = {
    wrapper_0, wrapper_1, wrapper_2, wrapper_3, wrapper_4, wrapper_5, wrapper_6, wrapper_7,
    wrapper_8, wrapper_9, wrapper_10, wrapper_11, wrapper_12, wrapper_13, wrapper_14, wrapper_15,
};

static void *(*real_dlopen)(const char *, int);

// Each descriptor holds a pointer to its exported eval_N, which is replaced by a wrapper. The
// table sits in the library's relocation read-only segment, so its pages are opened first.
static void wrap_library(void *image, const char *path)
{
    const uint32_t *count = dlsym(image, "OSDI_NUM_DESCRIPTORS");
    const uint32_t *size = dlsym(image, "OSDI_DESCRIPTOR_SIZE");
    char *table = dlsym(image, "OSDI_DESCRIPTORS");
    if (!count || !size || !table) {
        fprintf(stderr, "fptrap: %s has no OSDI descriptor table\n", path);
        _exit(87);
    }
    for (uint32_t d = 0; d < *count; d++) {
        char name[32];
        snprintf(name, sizeof name, "eval_%u", d);
        void *eval = dlsym(image, name);
        char *descriptor = table + (size_t)d * *size;
        long page = sysconf(_SC_PAGESIZE);
        char *first = (char *)((uintptr_t)descriptor & ~(uintptr_t)(page - 1));
        if (mprotect(first, (size_t)(descriptor + *size - first), PROT_READ | PROT_WRITE) != 0) {
            fprintf(stderr, "fptrap: cannot open the descriptor table of %s\n", path);
            _exit(87);
        }
        int found = 0;
        for (size_t offset = 0; eval && offset + sizeof(void *) <= *size; offset += sizeof(void *)) {
            void **slot = (void **)(descriptor + offset);
            if (*slot != eval)
                continue;
            if (used == SLOTS) {
                fprintf(stderr, "fptrap: more than %d OSDI models\n", SLOTS);
                _exit(87);
            }
            original[used] = (eval_fn)eval;
            described[used] = (const struct descriptor_head *)descriptor;
            *slot = (void *)wrappers[used++];
            found = 1;
            break;
        }
        if (!found) {
            fprintf(stderr, "fptrap: no %s in the descriptor table of %s\n", name, path);
            _exit(87);
        }
    }
    fprintf(stderr, "fptrap: %u model(s) of %s trapped\n", *count, path);
}

void *dlopen(const char *path, int mode)
{
    if (!real_dlopen) {
        real_dlopen = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
        const char *text = getenv("FPTRAP_SKIP");
        skip = text ? strtoul(text, NULL, 10) : 0;
        text = getenv("FPTRAP_WATCH");
        if (text)
            watch_from = strtod(text, NULL);
        struct sigaction action;
        memset(&action, 0, sizeof action);
        action.sa_handler = report;
        sigaction(SIGFPE, &action, NULL);
    }
    void *image = real_dlopen(path, mode);
    size_t length = path ? strlen(path) : 0;
    if (image && length > 5 && strcmp(path + length - 5, ".osdi") == 0)
        wrap_library(image, path);
    return image;
}
