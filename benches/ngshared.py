"""ngshared: libngspice's callback types (as sharedspice.h names them) and its printed lines, for the benches that
run ngspice as a library (benches/forkrun.py, benches/pacedrun.py)."""
import ctypes

LIB = "libngspice.so"

c_int, c_double, c_bool, c_char_p, c_void_p = ctypes.c_int, ctypes.c_double, ctypes.c_bool, ctypes.c_char_p, \
    ctypes.c_void_p
SendChar = ctypes.CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)                          # a printed line
SendStat = ctypes.CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)                          # a status line
ControlledExit = ctypes.CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)       # ngspice quits
BGThreadRunning = ctypes.CFUNCTYPE(c_int, c_bool, c_int, c_void_p)                     # background thread
GetVSRCData = ctypes.CFUNCTYPE(c_int, ctypes.POINTER(c_double), c_double, c_char_p, c_int, c_void_p)
GetSyncData = ctypes.CFUNCTYPE(c_int, c_double, ctypes.POINTER(c_double), c_double, c_int, c_int, c_int, c_void_p)


def line_of(s):
    """A printed line as a log holds it: libngspice marks each line's stream ('stdout ', 'stderr '); a log has none."""
    line = s.decode(errors="replace")
    for prefix in ("stdout ", "stderr "):
        if line.startswith(prefix):
            return line[len(prefix):]
    return line
