fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if args.first().map(String::as_str) == Some("worker") {
        std::process::exit(hulltab::spice::worker::worker_main(&args[1..]));
    }
}
