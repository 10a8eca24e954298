use std::os::raw::{c_char, c_int, c_short, c_void};

// NGSPICE SHARED API

#[repr(C)]
pub struct NgComplex {
    pub real: f64,
    pub imag: f64,
}

#[repr(C)]
pub struct VectorInfo {
    pub name: *mut c_char,
    pub kind: c_int,
    pub flags: c_short,
    pub real_data: *mut f64,
    pub complex_data: *mut NgComplex,
    pub length: c_int,
}

#[repr(C)]
pub struct VecValues {
    pub name: *mut c_char,
    pub real: f64,
    pub imag: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

#[repr(C)]
pub struct VecValuesAll {
    pub count: c_int,
    pub index: c_int,
    pub values: *mut *mut VecValues,
}

#[repr(C)]
pub struct VecInfo {
    pub number: c_int,
    pub name: *mut c_char,
    pub is_real: bool,
    pub vector: *mut c_void,
    pub scale: *mut c_void,
}

#[repr(C)]
pub struct VecInfoAll {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub kind: *mut c_char,
    pub count: c_int,
    pub vectors: *mut *mut VecInfo,
}

pub type SendChar = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type SendStat = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
pub type SendData = extern "C" fn(*mut VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
pub type SendInitData = extern "C" fn(*mut VecInfoAll, c_int, *mut c_void) -> c_int;
pub type BgThreadRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

extern "C" {
    pub fn ngSpice_Init(
        send_char: Option<SendChar>,
        send_stat: Option<SendStat>,
        controlled_exit: Option<ControlledExit>,
        send_data: Option<SendData>,
        send_init_data: Option<SendInitData>,
        bg_thread_running: Option<BgThreadRunning>,
        user: *mut c_void,
    ) -> c_int;
    pub fn ngSpice_Command(command: *mut c_char) -> c_int;
    pub fn ngSpice_Circ(lines: *mut *mut c_char) -> c_int;
    pub fn ngGet_Vec_Info(name: *mut c_char) -> *mut VectorInfo;
    pub fn ngSpice_CurPlot() -> *mut c_char;
    pub fn ngSpice_running() -> bool;
}

// POSIX

#[repr(C)]
pub struct Timespec {
    pub seconds: i64,
    pub nanoseconds: i64,
}

/// Linux clock id of the calling process's CPU time.
pub const CLOCK_PROCESS_CPUTIME_ID: c_int = 2;

extern "C" {
    pub fn dup(fd: c_int) -> c_int;
    pub fn dup2(old: c_int, new: c_int) -> c_int;
    pub fn clock_gettime(clock: c_int, time: *mut Timespec) -> c_int;
}

/// CPU seconds used by this process so far, user and system time together.
pub fn process_cpu_seconds() -> f64 {
    let mut time = Timespec { seconds: 0, nanoseconds: 0 };
    // the clock exists on every Linux kernel, so a failure is a bug
    let status = unsafe { clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &mut time) };
    assert_eq!(status, 0, "clock_gettime(CLOCK_PROCESS_CPUTIME_ID) failed");
    time.seconds as f64 + time.nanoseconds as f64 * 1e-9
}
