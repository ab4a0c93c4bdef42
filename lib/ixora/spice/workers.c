/* ----------------------------------------------------------------------
 * workers.c    One libngspice load forked into workers
 * ---------------------------------------------------------------------- */

#define _GNU_SOURCE
#include <dlfcn.h>
#include <errno.h>
#include <fcntl.h>
#include <poll.h>
#include <signal.h>
#include <stdarg.h>
#include <stdbool.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include <sharedspice.h>

/* Raised with every change that can move a simulated value. */
#define PROGRAM_VERSION 1

#define MAX_WORKERS 64
#define CHUNK       3800

typedef int (Init_function)(SendChar *, SendStat *, ControlledExit *, SendData *,
                            SendInitData *, BGThreadRunning *, void *);
typedef int (Command_function)(char *);

static Command_function *command;
static int protocol_fd = -1;
static int slot;
static int signal_pipe[2];

struct worker {
    pid_t pid;
    int   input;
};
static struct worker workers[MAX_WORKERS + 1];
static int worker_count;

/* ---------------------------------------------------------------------
 * Tagged output
 * --------------------------------------------------------------------- */

/* Every line leaves in one write, so the lines of processes that share
 * the pipe never mix. A longer line is cut into tagged pieces. */
static void put_line(int tag, const char *text, size_t length)
{
    char buffer[CHUNK + 32];
    do {
        size_t piece = length > CHUNK ? CHUNK : length;
        int head = snprintf(buffer, 32, "%d ", tag);
        memcpy(buffer + head, text, piece);
        buffer[head + piece] = '\n';
        size_t total = head + piece + 1;
        size_t done = 0;
        while (done < total) {
            ssize_t written = write(protocol_fd, buffer + done, total - done);
            if (written < 0) {
                if (errno == EINTR)
                    continue;
                _exit(3);
            }
            done += written;
        }
        text += piece;
        length -= piece;
    } while (length > 0);
}

static void put_format(int tag, const char *format, ...)
{
    char text[1024];
    va_list arguments;
    va_start(arguments, format);
    int length = vsnprintf(text, sizeof text, format, arguments);
    va_end(arguments);
    if (length < 0)
        length = 0;
    if (length >= (int) sizeof text)
        length = sizeof text - 1;
    put_line(tag, text, length);
}

/* ngspice prefixes each string with the stream it was meant for. */
static int on_text(char *text, int id, void *data)
{
    (void) id;
    (void) data;
    if (strncmp(text, "stdout ", 7) == 0 || strncmp(text, "stderr ", 7) == 0)
        text += 7;
    char *line = text;
    for (;;) {
        char *end = strchr(line, '\n');
        size_t length = end ? (size_t) (end - line) : strlen(line);
        if (end == NULL || length > 0)
            put_line(slot, line, length);
        if (end == NULL)
            break;
        line = end + 1;
        if (*line == '\0')
            break;
    }
    return 0;
}

static int on_status(char *text, int id, void *data)
{
    (void) text;
    (void) id;
    (void) data;
    return 0;
}

static int on_exit_request(int status, NG_BOOL unload, NG_BOOL quit, int id, void *data)
{
    (void) unload;
    (void) quit;
    (void) id;
    (void) data;
    put_format(slot, "@@exit %d", status);
    _exit(status);
}

/* ---------------------------------------------------------------------
 * Lines from a file descriptor
 * --------------------------------------------------------------------- */

struct reader {
    int    fd;
    char  *text;
    size_t used;
    size_t size;
};

/* Reads what the descriptor holds; returns 0 at its end. */
static int fill(struct reader *reader)
{
    if (reader->size - reader->used < 65536) {
        reader->size = reader->size * 2 + 65536;
        reader->text = realloc(reader->text, reader->size);
        if (reader->text == NULL) {
            put_format(0, "@@error out of memory");
            _exit(4);
        }
    }
    for (;;) {
        ssize_t count = read(reader->fd, reader->text + reader->used, reader->size - reader->used - 1);
        if (count < 0 && errno == EINTR)
            continue;
        if (count <= 0)
            return 0;
        reader->used += count;
        return 1;
    }
}

/* Takes the next whole line out of the buffer, or returns NULL. */
static char *next_line(struct reader *reader, char *line, size_t size)
{
    char *end = memchr(reader->text, '\n', reader->used);
    if (end == NULL)
        return NULL;
    size_t length = end - reader->text;
    if (length >= size) {
        put_format(0, "@@error a line of %zu bytes is longer than %zu", length, size - 1);
        length = size - 1;
    }
    memcpy(line, reader->text, length);
    line[length] = '\0';
    memmove(reader->text, end + 1, reader->used - (end - reader->text) - 1);
    reader->used -= end - reader->text + 1;
    return line;
}

/* ---------------------------------------------------------------------
 * Worker
 * --------------------------------------------------------------------- */

static void run_worker(int input)
{
    static char line[1 << 20];
    struct reader reader = {input, NULL, 0, 0};
    for (;;) {
        char *found;
        while ((found = next_line(&reader, line, sizeof line)) != NULL)
            command(found);
        if (!fill(&reader))
            _exit(0);
    }
}

static int start_worker(int number)
{
    int channel[2];
    if (pipe(channel) != 0) {
        put_format(0, "@@error cannot open a pipe for worker %d: %s", number, strerror(errno));
        return -1;
    }
    fflush(NULL);
    pid_t pid = fork();
    if (pid < 0) {
        put_format(0, "@@error cannot fork worker %d: %s", number, strerror(errno));
        close(channel[0]);
        close(channel[1]);
        return -1;
    }
    if (pid == 0) {
        close(channel[1]);
        close(0);
        close(signal_pipe[0]);
        close(signal_pipe[1]);
        for (int other = 1; other <= MAX_WORKERS; other++)
            if (workers[other].pid > 0)
                close(workers[other].input);
        signal(SIGCHLD, SIG_DFL);
        signal(SIGPIPE, SIG_DFL);
        slot = number;
        run_worker(channel[0]);
    }
    close(channel[0]);
    fcntl(channel[1], F_SETFD, FD_CLOEXEC);
    workers[number].pid = pid;
    workers[number].input = channel[1];
    put_format(0, "@@forked %d %d", number, (int) pid);
    return 0;
}

static void stop_worker(int number)
{
    if (workers[number].pid <= 0)
        return;
    kill(workers[number].pid, SIGKILL);
    waitpid(workers[number].pid, NULL, 0);
    close(workers[number].input);
    workers[number].pid = 0;
}

/* A worker that ended is reported once, with how it ended. */
static void reap(void)
{
    int status;
    pid_t pid;
    while ((pid = waitpid(-1, &status, WNOHANG)) > 0) {
        for (int number = 1; number <= MAX_WORKERS; number++) {
            if (workers[number].pid != pid)
                continue;
            close(workers[number].input);
            workers[number].pid = 0;
            if (WIFSIGNALED(status))
                put_format(number, "@@died signal %d", WTERMSIG(status));
            else
                put_format(number, "@@died exit %d", WEXITSTATUS(status));
        }
    }
}

static void on_child(int number)
{
    (void) number;
    int saved = errno;
    if (write(signal_pipe[1], "c", 1) < 0) {
        /* the pipe is full, so a wake-up is already waiting */
    }
    errno = saved;
}

/* ---------------------------------------------------------------------
 * Commands of the driver
 * --------------------------------------------------------------------- */

static int slot_number(const char *text, char **rest)
{
    char *end;
    long number = strtol(text, &end, 10);
    if (end == text || number < 1 || number > MAX_WORKERS)
        return -1;
    *rest = end;
    return (int) number;
}

static void forward(int number, const char *text)
{
    if (workers[number].pid <= 0) {
        put_format(0, "@@error worker %d is not running", number);
        return;
    }
    size_t length = strlen(text);
    char *copy = malloc(length + 2);
    memcpy(copy, text, length);
    copy[length] = '\n';
    size_t done = 0;
    while (done < length + 1) {
        ssize_t written = write(workers[number].input, copy + done, length + 1 - done);
        if (written < 0 && errno == EINTR)
            continue;
        if (written < 0)
            break;
        done += written;
    }
    free(copy);
}

static void obey(char *line)
{
    char *rest;
    if (strncmp(line, "@ ", 2) == 0) {
        command(line + 2);
        put_format(0, "@@done");
    } else if (strncmp(line, "fork ", 5) == 0) {
        int count = atoi(line + 5);
        if (count < 1 || worker_count + count > MAX_WORKERS) {
            put_format(0, "@@error cannot fork %s workers (at most %d)", line + 5, MAX_WORKERS);
            return;
        }
        for (int index = 0; index < count; index++)
            if (start_worker(++worker_count) != 0)
                return;
    } else if (strncmp(line, "refork ", 7) == 0) {
        int number = slot_number(line + 7, &rest);
        if (number < 0 || number > worker_count) {
            put_format(0, "@@error no worker %s", line + 7);
            return;
        }
        stop_worker(number);
        start_worker(number);
    } else if (strcmp(line, "quit") == 0) {
        for (int number = 1; number <= worker_count; number++)
            stop_worker(number);
        exit(0);
    } else if ((slot_number(line, &rest) > 0) && *rest == ' ') {
        int number = slot_number(line, &rest);
        if (number > worker_count) {
            put_format(0, "@@error no worker %d", number);
            return;
        }
        forward(number, rest + 1);
    } else {
        put_format(0, "@@error unknown command: %.200s", line);
    }
}

/* ---------------------------------------------------------------------
 * Main
 * --------------------------------------------------------------------- */

static void *load_library(const char *path)
{
    void *library = dlopen(path, RTLD_NOW | RTLD_GLOBAL);
    if (library == NULL) {
        put_format(0, "@@error cannot load libngspice from %s: %s", path, dlerror());
        exit(1);
    }
    Init_function *init = (Init_function *) dlsym(library, "ngSpice_Init");
    command = (Command_function *) dlsym(library, "ngSpice_Command");
    if (init == NULL || command == NULL) {
        put_format(0, "@@error %s has no ngSpice_Init or ngSpice_Command", path);
        exit(1);
    }
    init(on_text, on_status, on_exit_request, NULL, NULL, NULL, NULL);
    return library;
}

int main(int argc, char **argv)
{
    const char *path = "libngspice.so.0";
    bool version_only = false;
    for (int index = 1; index < argc; index++) {
        if (strcmp(argv[index], "-library") == 0 && index + 1 < argc) {
            path = argv[++index];
        } else if (strcmp(argv[index], "-version") == 0) {
            version_only = true;
        } else {
            fprintf(stderr, "usage: %s ?-library PATH? ?-version?\n", argv[0]);
            return 2;
        }
    }

    /* Stray writes of the library to the standard streams would break
     * the tagged protocol, so they go to stray.log in the run folder,
     * which the driver requires to stay empty. */
    protocol_fd = dup(1);
    fcntl(protocol_fd, F_SETFD, FD_CLOEXEC);
    int stray = open("stray.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (stray < 0) {
        put_format(0, "@@error cannot open stray.log: %s", strerror(errno));
        return 1;
    }
    dup2(stray, 1);
    dup2(stray, 2);
    close(stray);

    setenv("OMP_NUM_THREADS", "1", 1);
    load_library(path);
    if (version_only) {
        put_format(0, "@@program %d", PROGRAM_VERSION);
        command("version -s");
        put_format(0, "@@done");
        return 0;
    }
    put_format(0, "@@ready %d", PROGRAM_VERSION);

    if (pipe(signal_pipe) != 0) {
        put_format(0, "@@error cannot open the signal pipe: %s", strerror(errno));
        return 1;
    }
    fcntl(signal_pipe[0], F_SETFL, O_NONBLOCK);
    fcntl(signal_pipe[1], F_SETFL, O_NONBLOCK);
    struct sigaction action;
    memset(&action, 0, sizeof action);
    action.sa_handler = on_child;
    action.sa_flags = SA_RESTART | SA_NOCLDSTOP;
    sigaction(SIGCHLD, &action, NULL);
    signal(SIGPIPE, SIG_IGN);

    static char line[1 << 20];
    struct reader input = {0, NULL, 0, 0};
    for (;;) {
        struct pollfd watched[2] = {{0, POLLIN, 0}, {signal_pipe[0], POLLIN, 0}};
        if (poll(watched, 2, -1) < 0) {
            if (errno == EINTR)
                continue;
            put_format(0, "@@error poll: %s", strerror(errno));
            return 1;
        }
        if (watched[1].revents) {
            char drain[64];
            while (read(signal_pipe[0], drain, sizeof drain) > 0) {
            }
            reap();
        }
        if (watched[0].revents) {
            if (!fill(&input)) {
                for (int number = 1; number <= worker_count; number++)
                    stop_worker(number);
                return 0;
            }
            char *found;
            while ((found = next_line(&input, line, sizeof line)) != NULL)
                obey(found);
        }
    }
}
