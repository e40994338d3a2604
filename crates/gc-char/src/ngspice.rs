//! libngspice through FFI: one instance per process. ngSpice_Command returns 0 even on errors, so
//! every command's stderr output (captured by the print callback) is read and judged here.

use std::ffi::{c_char, c_int, c_short, c_void, CStr, CString};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::Mutex;

use crate::spec::Res;

#[repr(C)]
struct VectorInfo {
    v_name: *mut c_char,
    v_type: c_int,
    v_flags: c_short,
    v_realdata: *mut f64,
    v_compdata: *mut c_void,
    v_length: c_int,
}

type SendChar = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type BgRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

extern "C" {
    fn ngSpice_Init(
        printfcn: Option<SendChar>,
        statfcn: Option<SendStat>,
        ngexit: Option<ControlledExit>,
        sdata: *mut c_void,
        sinitdata: *mut c_void,
        bgtrun: Option<BgRunning>,
        userdata: *mut c_void,
    ) -> c_int;
    fn ngSpice_Command(cmd: *mut c_char) -> c_int;
    fn ngSpice_Circ(circ: *mut *mut c_char) -> c_int;
    fn ngGet_Vec_Info(name: *mut c_char) -> *mut VectorInfo;
}

static STDOUT: Mutex<Vec<String>> = Mutex::new(Vec::new());
static STDERR: Mutex<Vec<String>> = Mutex::new(Vec::new());
static EXITED: AtomicBool = AtomicBool::new(false);
static INIT: AtomicBool = AtomicBool::new(false);

extern "C" fn cb_print(s: *mut c_char, _id: c_int, _u: *mut c_void) -> c_int {
    if s.is_null() {
        return 0;
    }
    let line = unsafe { CStr::from_ptr(s) }.to_string_lossy().into_owned();
    if let Some(rest) = line.strip_prefix("stderr ") {
        STDERR.lock().unwrap().push(rest.to_string());
    } else {
        let rest = line.strip_prefix("stdout ").unwrap_or(&line).to_string();
        let mut o = STDOUT.lock().unwrap();
        if o.len() > 2000 {
            o.drain(..1000);
        }
        o.push(rest);
    }
    0
}

extern "C" fn cb_stat(_s: *mut c_char, _id: c_int, _u: *mut c_void) -> c_int {
    0
}

extern "C" fn cb_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _u: *mut c_void) -> c_int {
    EXITED.store(true, Ordering::SeqCst);
    STDERR.lock().unwrap().push(format!("ngspice exited with status {status}"));
    0
}

extern "C" fn cb_bg(_running: bool, _id: c_int, _u: *mut c_void) -> c_int {
    0
}

/// Lines on stderr that are only notes (ngspice writes some progress and notes there).
fn benign(line: &str) -> bool {
    let l = line.trim();
    l.is_empty()
        || l.starts_with("Note:")
        || l.starts_with("Using SPARSE")
        || l.starts_with("Using KLU")
        || l.starts_with("Doing analysis")
        || l.starts_with("Reference value")
        || l.starts_with("No. of Data Rows")
}

pub struct Session {
    pub warnings: Vec<String>,
    /// wall time spent inside `tran` and `op` commands (ngspice's own solve time), s
    pub solve_seconds: f64,
}

impl Session {
    pub fn new() -> Res<Session> {
        if INIT.swap(true, Ordering::SeqCst) {
            return Err("libngspice allows one session per process".into());
        }
        let r = unsafe {
            ngSpice_Init(
                Some(cb_print),
                Some(cb_stat),
                Some(cb_exit),
                std::ptr::null_mut(),
                std::ptr::null_mut(),
                Some(cb_bg),
                std::ptr::null_mut(),
            )
        };
        if r != 0 {
            return Err(format!("ngSpice_Init returned {r}"));
        }
        let mut s = Session { warnings: Vec::new(), solve_seconds: 0.0 };
        s.cmd("set num_threads=1")?;
        Ok(s)
    }

    fn take_errors(&mut self) -> Vec<String> {
        let lines: Vec<String> = STDERR.lock().unwrap().drain(..).collect();
        let mut errs = Vec::new();
        for l in lines {
            if benign(&l) {
                continue;
            }
            if l.to_ascii_lowercase().starts_with("warning") {
                self.warnings.push(l);
            } else {
                errs.push(l);
            }
        }
        errs
    }

    /// Run one command; any non-note stderr line (error, convergence failure) is an Err.
    pub fn cmd(&mut self, c: &str) -> Res<()> {
        if EXITED.load(Ordering::SeqCst) {
            return Err("ngspice has exited".into());
        }
        STDERR.lock().unwrap().clear();
        let cs = CString::new(c).map_err(|_| "command holds a NUL byte".to_string())?;
        let solve = matches!(c.split_whitespace().next(), Some("tran" | "op"));
        let t0 = std::time::Instant::now();
        let r = unsafe { ngSpice_Command(cs.as_ptr() as *mut c_char) };
        if solve {
            self.solve_seconds += t0.elapsed().as_secs_f64();
        }
        let errs = self.take_errors();
        if r != 0 || !errs.is_empty() || EXITED.load(Ordering::SeqCst) {
            return Err(format!("ngspice `{c}`: {}", if errs.is_empty() { format!("returned {r}") } else { errs.join(" | ") }));
        }
        Ok(())
    }

    /// Load a circuit (title line first, `.end` last).
    pub fn circ(&mut self, lines: &[String]) -> Res<()> {
        STDERR.lock().unwrap().clear();
        let cs: Vec<CString> = lines
            .iter()
            .map(|l| CString::new(l.as_str()).map_err(|_| "deck line holds a NUL byte".to_string()))
            .collect::<Res<_>>()?;
        let mut ptrs: Vec<*mut c_char> = cs.iter().map(|c| c.as_ptr() as *mut c_char).collect();
        ptrs.push(std::ptr::null_mut());
        let r = unsafe { ngSpice_Circ(ptrs.as_mut_ptr()) };
        let errs = self.take_errors();
        if r != 0 || !errs.is_empty() || EXITED.load(Ordering::SeqCst) {
            return Err(format!("ngspice could not load the deck: {}", if errs.is_empty() { format!("returned {r}") } else { errs.join(" | ") }));
        }
        Ok(())
    }

    /// A real vector of the current plot.
    pub fn vec(&mut self, name: &str) -> Res<Vec<f64>> {
        let cs = CString::new(name).unwrap();
        let p = unsafe { ngGet_Vec_Info(cs.as_ptr() as *mut c_char) };
        let _ = self.take_errors();
        if p.is_null() {
            return Err(format!("ngspice has no vector {name}"));
        }
        let vi = unsafe { &*p };
        if vi.v_realdata.is_null() || vi.v_length <= 0 {
            return Err(format!("ngspice vector {name} is empty or complex"));
        }
        Ok(unsafe { std::slice::from_raw_parts(vi.v_realdata, vi.v_length as usize) }.to_vec())
    }
}
